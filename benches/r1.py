#!/usr/bin/env python3
"""Data driver off, clock driver on, termination on: the forwarded clock keeps running."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from lane import BenchError, ngspice  # noqa: E402
from measure.period import periods  # noqa: E402

# The clock lane starts from a static operating point, so clk_rx's coupling
# capacitors first hold the pads' static levels. From the true operating
# point at ss, ck toggles from 1.46 ns, its period is still 126 ps at 2 ns,
# and rclk_word first rises at 3.45 ns, so the window opens at 3 ns.
CK_EN_RISE = lane.LEAD_IN
WINDOW = (3.0e-9, 5.0e-9)
PERIOD = 125e-12

# Every period of rclk_word from the same start is judged. Three whole
# periods need 4 rising edges, and the first comes as late as 3.45 ns at
# ss, so the run is 2 ns longer than the edge-count window.
WORD_WINDOW = (3.0e-9, 7.0e-9)
WORD_PERIODS = 3
TSTOP = WORD_WINDOW[1]


def count_in(edges, window):
    return int(np.count_nonzero((edges >= window[0]) & (edges < window[1])))


def r1_figures(t, data, vdd, window=WINDOW, word_window=WORD_WINDOW):
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 100:
        raise BenchError("too few time points in the measurement window")
    rxp, rxn = data["v(rxp)"][inside], data["v(rxn)"][inside]
    centre = data["v(xlane.xrx.ctd)"][inside]
    word = periods(t, data["v(rclk_word)"], vdd, word_window[0], word_window[1], WORD_PERIODS)
    return {
        "ck_edges": count_in(lane.rising_edges(t, data["v(xlane.xrx.ck)"], vdd / 2), window),
        "ckb_edges": count_in(lane.rising_edges(t, data["v(xlane.xrx.ckb)"], vdd / 2), window),
        "rclk_word_edges": count_in(lane.rising_edges(t, data["v(rclk_word)"], vdd / 2), window),
        "input_diff_mv": float(np.max(np.abs(rxp - rxn))) * 1e3,
        "input_to_ct_mv": float(max(np.max(np.abs(rxp - centre)), np.max(np.abs(rxn - centre)))) * 1e3,
        "ct_mv": float(np.mean(centre)) * 1e3,
        "word_periods": int(word.size),
        "word_period_min_ps": float(np.min(word)) * 1e12,
        "word_period_max_ps": float(np.max(word)) * 1e12,
    }


def main():
    env = lane.environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])

    cells, parents = lane.assemble(env, [], folder)
    subckts = lane.read_subckts(lane.included_files(cells) + parents)
    table, faults = lane.inventory(subckts)
    log = ["Subckts under lane:", lane.inventory_report(table, subckts), ""]
    log += [f"  {fault}" for fault in faults]

    # The word bus carries PRBS7 so that the serialiser runs, the logic has
    # cleared the data driver's enables, and the neighbouring lanes are quiet
    # as during a bundle-wide calibration.
    sent = lane.prbs.prbs7(16 * (int(TSTOP / lane.WORD) + 2))
    launches = lane.T_CK0 + 150e-12 + lane.WORD * np.arange(sent.size // 16)
    inputs = lane.static_inputs(lane.DRIVER_CODES[corner], data_driver=False)

    def write(start, nodeset, method, data_file):
        return lane.write_deck(env["SIGNOFF_HEADER"], cells, parents, TSTOP, sent, launches, inputs,
                               CK_EN_RISE, aggressors=False,
                               title="data driver off, clock lane on, long mode",
                               data_file=data_file or "lane.dat", start=start, nodeset=nodeset,
                               method=method)

    run_log, from_op = lane.run_from_op(write, folder, "r1", log, vdd,
                                        lane.receiver_overlay(env["SIGNOFF_HEADER"], cells, folder, vdd, log))
    cpu_s = lane.cpu_seconds(run_log)
    data = ngspice.read_wrdata(folder / "lane.dat", lane.SAVES)
    figures = r1_figures(data["time"], data, vdd)
    figures["devices"] = table["lane"]["devices_flat"]
    figures["from_op"] = int(from_op)
    figures["cpu_s"] = cpu_s

    log += [f"ck_en rises at {CK_EN_RISE * 1e9:g} ns, window {WINDOW[0] * 1e9:g} to "
            f"{WINDOW[1] * 1e9:g} ns, {(WINDOW[1] - WINDOW[0]) / PERIOD:.0f} ck periods expected, "
            f"rclk_word periods from {WORD_WINDOW[0] * 1e9:g} to {WORD_WINDOW[1] * 1e9:g} ns"]
    log += [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / "r1_bench.log").write_text("\n".join(log) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if faults:
        print("r1: behavioural elements inside the IP, see r1_bench.log", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as exc:
        print(f"r1: {exc}", file=sys.stderr)
        sys.exit(2)
