#!/usr/bin/env python3
"""Each sampler's decision instant against the data window, from a stored lane run."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from measure import decision, eye, ngspice, prbs  # noqa: E402
from measure.clock import MeasureError  # noqa: E402

THRESHOLD = lane.WINDOW_THRESHOLD
SAMPLERS = lane.SAMPLER_NODES


def supply(folder):
    """vdd of the run, from the header that signoff wrote into its folder."""
    path = Path(folder) / "header.spice"
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} vdd parameters, one is needed")
    return float(found[0])


def measure_run(folder, lags, threshold=THRESHOLD, t_from=lane.T_SETTLE):
    """Figures of a lane run folder, with the bit alignment of its eye."""
    folder = Path(folder)
    vdd = supply(folder)
    data = ngspice.read_wrdata(folder / "lane.dat", lane.SAVES)
    t = data["time"]
    vdiff = data["v(rxp)"] - data["v(rxn)"]

    # the lane sends PRBS7 from its first bit, so the eye's alignment places every bit
    bits = prbs.prbs7(int(t[-1] / lane.UI) + 1)
    found = eye.eye(t, vdiff, bits, lane.UI, skip_ui=t_from / lane.UI,
                    max_latency_ui=int(lane.MAX_PIPELINE / lane.UI))
    delay_ui = found["latency_ui"] + found["phase_ui"]

    samplers = [(data[clock], data[output], lag) for (clock, output), lag in zip(SAMPLERS, lags)]
    figures = decision.decision_figures(t, vdiff, samplers, bits, lane.UI, delay_ui, vdd, threshold, t_from)
    figures["eye_centre_ui"] = delay_ui
    figures["vdd"] = vdd
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="lane run folder holding lane.dat and header.spice")
    parser.add_argument("--lags-ps", type=float, nargs=2, required=True, metavar=("LAG0", "LAG1"),
                        help="sampler lags at the run's corner, lag0_ps and lag1_ps of bench clk_rx")
    parser.add_argument("--threshold-mv", type=float, default=THRESHOLD * 1e3,
                        help="differential input that the slicer must see beyond zero")
    parser.add_argument("--from-ns", type=float, default=lane.T_SETTLE * 1e9, help="first clock edge considered")
    args = parser.parse_args(argv)
    try:
        figures = measure_run(args.folder, [lag * 1e-12 for lag in args.lags_ps], args.threshold_mv * 1e-3,
                              args.from_ns * 1e-9)
    except (MeasureError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"decision window failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
