#!/usr/bin/env python3
"""Data driver off, clock driver on, termination on: the forwarded clock keeps running."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from lane import BenchError, ngspice  # noqa: E402

TSTOP = 5e-9
WINDOW = (3e-9, 5e-9)
PERIOD = 125e-12

# The run starts from zero, so the data driver first sets the line's common
# mode and is then turned off, as the logic does before offset calibration.
DRIVER_OFF = 1e-9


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

    # The word bus carries PRBS7 so that the serialiser runs, and the
    # neighbouring lanes are quiet as during a bundle-wide calibration.
    sent = lane.prbs.prbs7(16 * (int(TSTOP / lane.WORD) + 2))
    launches = lane.T_CK0 + 150e-12 + lane.WORD * np.arange(sent.size // 16)
    saves = ["v(xlane.xrx.ctd)", "v(xlane.xrx.ctc)"]
    deck = lane.write_deck(env["SIGNOFF_HEADER"], cells, parents, corner, TSTOP, sent,
                           launches, extra_saves=saves, aggressors=False)
    deck = deck.replace("* lane: PRBS7 over the long channel, long mode",
                        "* r1: data driver off, clock lane on, long mode", 1)
    static = f"Rs_drv_en hi drv_en {lane.R_STATIC:g}"
    if static not in deck:
        raise BenchError("no drv_en source in the lane deck")
    deck = deck.replace(static, f"Vdrv_en drv_en_s 0 PWL(0 {{vdd}} {DRIVER_OFF:.4e} {{vdd}} "
                                f"{DRIVER_OFF + lane.EDGE:.4e} 0)\n"
                                f"Rs_drv_en drv_en_s drv_en {lane.R_STATIC:g}")
    ngspice.run(deck, folder, "r1", timeout_s=3600)
    data = ngspice.read_wrdata(folder / "lane.dat", lane.SAVES + saves)
    t = data["time"]

    inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
    if np.count_nonzero(inside) < 100:
        raise BenchError("too few time points in the measurement window")
    edges = lane.rising_edges(t, data["v(xlane.xrx.ck)"], vdd / 2)
    edges_b = lane.rising_edges(t, data["v(xlane.xrx.ckb)"], vdd / 2)
    words = lane.rising_edges(t, data["v(rclk_word)"], vdd / 2)
    count = lambda e: int(np.count_nonzero((e >= WINDOW[0]) & (e < WINDOW[1])))

    rxp, rxn, centre = data["v(rxp)"][inside], data["v(rxn)"][inside], data["v(xlane.xrx.ctd)"][inside]
    figures = {
        "ck_edges": count(edges),
        "ckb_edges": count(edges_b),
        "rclk_word_edges": count(words),
        "input_diff_mv": float(np.max(np.abs(rxp - rxn))) * 1e3,
        "input_to_ct_mv": float(max(np.max(np.abs(rxp - centre)), np.max(np.abs(rxn - centre)))) * 1e3,
        "ct_mv": float(np.mean(centre)) * 1e3,
    }
    log += [f"window {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns, "
            f"{(WINDOW[1] - WINDOW[0]) / PERIOD:.0f} ck periods expected"]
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
