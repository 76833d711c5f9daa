#!/usr/bin/env python3
"""Flow bench: the logic through the stock ASAP7 OpenROAD flow, then sign-off timing at the slow and fast corner."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import FlowError, area_utilisation, route_violations, sta_slacks  # noqa: E402

DESIGN = "lane_logic"
FLOW_CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
CORNER_LIBRARIES = {"slow": "WC", "fast": "BC"}


class BenchError(RuntimeError):
    pass


def run(name, command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        print(Path(log).read_text(errors="replace")[-3000:])
        raise BenchError(f"{name} exited with {result.returncode}, see {log}")


def corner_libraries(corner, flow_home):
    # Ask the flow's own make for the lists, so the VT choice and any override in the config carry over.
    prefix = CORNER_LIBRARIES[corner]
    names = [f"{prefix}_NLDM_LIB_FILES", f"{prefix}_NLDM_DFF_LIB_FILE"]
    command = ["make", "--no-print-directory", "-s", "-C", flow_home, f"DESIGN_CONFIG={FLOW_CONFIG}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-2000:] + result.stderr[-2000:])
        raise BenchError(f"make could not list the {corner}-corner Liberty files")

    libraries = []
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
        if len(found) != 1 or not found[0].split():
            raise BenchError(f"make printed no {name}")
        for library in found[0].split():
            if library not in libraries:
                libraries.append(library)
    return libraries


def sign_off_timing(corner, results, folder, flow_home):
    log = folder / f"sta_{corner}.log"
    env = dict(os.environ, STA_CORNER=corner, STA_RESULTS=str(results), FLOW_HOME=flow_home,
               STA_LIBERTY=" ".join(corner_libraries(corner, flow_home)))
    run(f"sign-off timing at the {corner} corner", ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)], log, env)
    try:
        slacks = sta_slacks(log, corner)
    except FlowError as error:
        raise BenchError(f"{corner} corner: {error}") from error

    text = log.read_text(errors="replace")
    print(f"{corner} corner, parasitics {slacks['parasitics']}")
    print(text[text.index("worst setup path:"):text.index("sta done")].rstrip())
    return slacks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve()
    out = folder / "flow"
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    for tool in ("openroad", "make", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for path in (ROOT / "flow" / "run.sh", FLOW_CONFIG, STA_SCRIPT):
        if not path.is_file():
            raise BenchError(f"missing file: {path}")

    # A stale run would let make skip every step, so each bench run starts from nothing.
    if out.exists():
        shutil.rmtree(out)
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    run("flow/run.sh", ["bash", str(ROOT / "flow" / "run.sh"), str(out)], folder / "flow_run.log")
    wall = time.monotonic() - start
    print(f"flow run: {out}, {wall:.0f} s")

    results = out / "results" / "asap7" / DESIGN / "base"
    logs = out / "logs" / "asap7" / DESIGN / "base"
    slow = sign_off_timing("slow", results, folder, flow_home)
    fast = sign_off_timing("fast", results, folder, flow_home)
    try:
        violations = route_violations(logs / "5_2_route.log")
        area, utilisation = area_utilisation(logs / "6_report.json")
    except FlowError as error:
        raise BenchError(str(error)) from error

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_slow_ns = {slow['setup_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
