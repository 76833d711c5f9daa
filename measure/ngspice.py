"""Run ngspice in batch mode and read what a deck wrote with wrdata."""

import os
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"

# every deck ends its control block with this line, so a run that stopped
# early (ngspice can abort with exit code 0) is told from one that finished
DONE = "LANE_RUN_COMPLETE"


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        f"osdi {OSDI}\n"
    )


def run(deck, folder, name="run"):
    """Run DECK (text) in FOLDER and return the log text.

    Raises SimulationError when ngspice fails or stops before the deck's
    final echo of DONE. The run has no time limit of its own: signoff's
    bench minutes bound it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    log_path.write_text(log)
    check_log(log, f"{deck_path}", result.returncode)
    return log


def check_log(log, what, returncode=0):
    if returncode != 0:
        raise SimulationError(f"{what}: ngspice exit code {returncode}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low \
                or "timestep too small" in low or "aborted" in low:
            raise SimulationError(f"{what}: {line.strip()}")
    if DONE not in log:
        raise SimulationError(f"{what}: the run stopped before its end marker")


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays, the scale under 'time' (or the first
    column's name). Every name in NAMES must be present.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: no data")
    if data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    columns = {name: data[:, i] for i, name in enumerate(header)}
    missing = [n for n in names if n not in columns]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return columns
