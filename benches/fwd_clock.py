#!/usr/bin/env python3
"""Forwarded clock at one corner: half-periods at the replica mux and at the RX pads."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.half_period import half_periods  # noqa: E402

UI = lane.UI
PERIOD = 4 * UI
DRIVER = ROOT / "spice" / "sst_driver.sp"
CHANNEL = ROOT / "channel" / "channel_long.sp"
LANE_RX = ROOT / "spice" / "lane_rx.sp"
DESER = ROOT / "spice" / "deser16.sp"

# clk_rx's loads, read from the receive die: its termination and pads, the
# reset inverter, both samplers, the first two dividers and the first
# demultiplexers, and every device of deser16 (the dividers' synchroniser
# and clock gate)
RX_INSTANCES = {"lane_rx": ("xterm", "xtermc", "xclk", "nrst_n", "nrst_p", "xs0", "xs1"),
                "deser16": ("xdiv4", "xdiv2", "xe1", "xo1")}
RX_NETS = {"term_en": "hi", "vss": "0"}

# The operating point needs the receive clocks parked (ck_en low), so the
# samplers and dividers start in a definite state.
CK_EN_RISE = 0.25e-9

# Ways to the operating point, tried in turn. Source stepping alone found it
# with 1 Gohm node shunts at tt and ff, and at ss only with 10 Gohm. Gmin
# stepping always failed before it and took 30 s of the 35 (ff), so it
# comes last.
OP_OPTIONS = ("rshunt=1e9 gminsteps=0", "rshunt=1e10 gminsteps=0", "rshunt=1e10")
OP_FAILED = ("initial timepoint", "operating point could not be simulated")

# The start from the operating point leaves a baseline wander on the long
# channel. Two windows of two clock periods from 1.25 ns show that the pads
# settled: their half-periods differ by at most 0.22 ps (ff).
TSTOP = 2.25e-9
WINDOWS = ((1.25e-9, 1.75e-9), (1.75e-9, 2.25e-9))
SETTLED_PS = 0.5

# clk_rx's outputs switch in 3 to 5 ps at ff. A 3 ps trapezoidal step across
# one of those edges left a point from which every shorter step failed too,
# and the run stopped on "timestep too small" at a channel node. trtol 1 and
# gear stopped as well. A 2 ps limit kept two steps or more on each edge
# until clk_rx's sampler-clock stages were made strong, after which the run
# at ff stopped the same way at 0.91 ns, so the limit is 1.5 ps.
STEP_MAX = 1.5e-12


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {n: os.environ[n] for n in names}
    if env["SIGNOFF_CORNER"] not in lane.DRIVER_CODES:
        raise BenchError(f"no driver codes for corner {env['SIGNOFF_CORNER']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{env[name]} missing")
    return env


def ports(path, cell):
    """Port list of CELL in the SPICE file PATH or the files that it includes."""
    for name in lane.included_files(path):
        for line in lane.spice_lines(name):
            words = line.split()
            if words[0].lower() == ".subckt" and words[1].lower() == cell:
                return [w for w in words[2:] if "=" not in w]
    raise BenchError(f"no subckt {cell} in {path}")


def driver_line(corner, path):
    """The replica driver at the bench's codes, de-emphasis tied off."""
    pu, pd = lane.DRIVER_CODES[corner]
    static = {f"pu_en{k}": (pu >> k) & 1 for k in range(7)}
    static.update({f"pd_en{k}": (pd >> k) & 1 for k in range(7)})
    static["dm_en"] = 1
    static.update({f"deemph{k}": 0 for k in range(4)})
    nets = {"d": "cd", "db": "cdb", "dm": "cd", "dmb": "cdb", "txp": "tckp", "txn": "tckn",
            "vdd": "vdd", "vss": "0"}
    expected = ["d", "db", "dm", "dmb"] + [f"pu_en{k}" for k in range(7)] \
        + [f"pd_en{k}" for k in range(7)] + ["dm_en"] + [f"deemph{k}" for k in range(4)] \
        + ["txp", "txn", "vdd", "vss"]
    found = ports(path, "sst_driver")
    if found != expected:
        raise BenchError(f"sst_driver ports are {' '.join(found)}, not the fixed list")
    lines = ["Xdrv " + " ".join(nets.get(p, p) for p in found) + " sst_driver"]
    for name, level in static.items():
        lines.append(f"Rs_{name} {'hi' if level else '0'} {name} {lane.R_STATIC:g}")
    return lines


def receive_lines():
    """clk_rx and its loads as lane_rx and deser16 place them, with every wire on their nets.

    Also returns the trim nets, which the caller holds at zero.
    """
    subckts = lane.read_subckts([LANE_RX, DESER])
    for cell in RX_INSTANCES:
        if cell not in subckts:
            raise BenchError(f"no subckt {cell} in {LANE_RX} or {DESER}")
    found = [w for w in subckts["lane_rx"]["elements"] if w[0].lower() == "xdes"]
    if not found or lane.instance_target(found[0]) != "deser16":
        raise BenchError(f"{LANE_RX} has no deser16 instance Xdes")
    deser_nets = dict(zip(ports(DESER, "deser16"), [w for w in found[0][1:-1] if "=" not in w]))

    lines, wires, trims = [], [], set()
    for cell, names in RX_INSTANCES.items():
        rename = dict(deser_nets) if cell == "deser16" else {}
        rename.update(RX_NETS)
        elements = {words[0].lower(): words for words in subckts[cell]["elements"]}
        if cell == "deser16":
            names = tuple(names) + tuple(name for name in elements if name.startswith("n"))
        nets = set()
        for name in names:
            if name not in elements:
                raise BenchError(f"{cell} has no instance {name}")
            words = elements[name]
            nodes = [w for w in words[1:-1] if "=" not in w]
            nets.update(nodes)
            lines.append(" ".join([words[0]] + [rename.get(w, w) for w in nodes]
                                  + words[len(nodes) + 1:]))
        for words in subckts[cell]["elements"]:
            if words[0][0].lower() == "c" and words[1] in nets and words[2] in nets:
                wires.append(" ".join(words[:1] + [rename.get(w, w) for w in words[1:3]] + words[3:]))
        trims.update(rename.get(n, n) for n in nets if n.startswith("trim"))

    for net in ("ck", "ckb", "ckd", "ckdb", "rxp", "rxn", "rckp", "rckn"):
        if not any(line.split()[1] == net for line in wires):
            raise BenchError(f"no wire or pad on {net} in {LANE_RX} or {DESER}")
    return lines + wires, sorted(trims)


def op_failed(log):
    """True when the log shows that the run stopped at its operating point."""
    return any(text in log for text in OP_FAILED)


def write_deck(env, corner, options):
    out = ["* fwd_clock: 1010 on the replica ser_mux4 over the long channel"]
    out += lane.common_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], [DRIVER])
    out += [f".include {CHANNEL}", ""]

    out += ["* replica mux fed 1, 0, 1, 0",
            "Xmux vdd 0 vdd 0 ck0 ck1 ck2 ck3 cd cdb vdd 0 ser_mux4", ""]
    out += ["* replica driver"] + driver_line(corner, DRIVER) + [""]

    # wires as in lane_tx: phases 100 um, pre-driver 30 um, pads 20 um
    out += ["* wires and pads"]
    for k in range(4):
        out.append(f"Cw_ck{k} ck{k} 0 {{0.2f*100*cscale*wire_scale}}")
    for net in ("cd", "cdb"):
        out.append(f"Cw_{net} {net} 0 {{0.2f*30*cscale*wire_scale}}")
    for net in ("tckp", "tckn"):
        out.append(f"Cpad_{net} {net} 0 {{150f*cscale}}")
        out.append(f"Cw_{net} {net} 0 {{0.2f*20*cscale*wire_scale}}")
    out.append("")

    out += ["* long channel, aggressors held quiet and terminated",
            "Xch tckp tckn rckp rckn a1p_tx a1n_tx a1p_rx a1n_rx a2p_tx a2n_tx a2p_rx a2n_rx "
            "channel_long",
            "Vagg_cm agg_cm 0 {vdd/2}"]
    for name in ("a1", "a2"):
        for side, level in (("p", "0"), ("n", "hi")):
            out.append(f"R{name}{side} {level} {name}{side}_tx {lane.R_SOURCE:g}")
            out.append(f"Cpad_{name}{side}_tx {name}{side}_tx 0 {{150f*cscale}}")
            out.append(f"Cpad_{name}{side}_rx {name}{side}_rx 0 {{150f*cscale}}")
            out.append(f"Rterm_{name}{side} {name}{side}_rx {name}_ct {{50*rscale}}")
        out.append(f"Cct_{name} {name}_ct 0 {{300f*cscale}}")
        out.append(f"Rcm_{name} {name}_ct agg_cm 10k")
    out.append("")

    # The data pads are held low and high from the sources alone, off the
    # channel, so the samplers decide at once and their kickback stays there.
    out += ["* quiet data pads",
            f"Rrxp 0 rxp {lane.R_SOURCE:g}",
            f"Rrxn hi rxn {lane.R_SOURCE:g}", ""]

    rx, trims = receive_lines()
    out += ["* receive end as on the receive die, clk_rx parked for the operating point",
            f"Vck_en ck_en_s 0 pwl(0 0 {CK_EN_RISE:.4g} 0 {CK_EN_RISE + 10e-12:.4g} {{vdd}})",
            f"Rs_ck_en ck_en_s ck_en {lane.R_STATIC:g}"]
    out += [f"Rs_{name} 0 {name} {lane.R_STATIC:g}" for name in trims]
    out += rx + [""]

    saves = ["v(cd)", "v(cdb)", "v(rckp)", "v(rckn)", "v(ck)", "v(ckb)"]
    out += [".save " + " ".join(saves), f".options klu {options}",
            f".tran 1p {TSTOP:.4e} 0 {STEP_MAX:.1e}", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", "run", "rusage time", "wrdata fwd_clock.dat " + " ".join(saves),
            "echo LANE_RUN_COMPLETE", ".endc", ".end", ""]
    return "\n".join(out), saves


def measure(data, vdd):
    t = data["time"]
    figures, log = {}, []
    signals = {"mux": [(data["v(cd)"], vdd / 2), (data["v(cdb)"], vdd / 2)],
               "mux_diff": [(data["v(cd)"] - data["v(cdb)"], 0.0)],
               "pad": [(data["v(rckp)"] - data["v(rckn)"], 0.0)]}
    for name, waves in signals.items():
        low, high, drift, means = np.inf, -np.inf, 0.0, None
        for wave, level in waves:
            halves = [half_periods(t, wave, level, PERIOD, a, b) for a, b in WINDOWS]
            for result in halves:
                low, high = min(low, result["min"]), max(high, result["max"])
                log.append(f"{name}: half-periods {np.round(result['mean'] * 1e12, 2)} ps, "
                           f"{result['count']} in the window")
            if not (np.all(np.isfinite(halves[0]["mean"])) and np.all(np.isfinite(halves[1]["mean"]))):
                raise BenchError(f"{name}: an edge is missing in every period")
            drift = max(drift, float(np.max(np.abs(halves[1]["mean"] - halves[0]["mean"]))))
            means = halves[1]["mean"] if means is None else means
        prefix = "" if name == "pad" else f"{name}_"
        figures[f"{prefix}half_period_min_ps"] = low * 1e12
        figures[f"{prefix}half_period_max_ps"] = high * 1e12
        for k in range(4):
            figures[f"{prefix}half_period{k}_ps"] = means[k] * 1e12
        figures[f"{prefix}drift_ps"] = drift * 1e12

    late = t >= WINDOWS[1][0]
    diff = data["v(rckp)"][late] - data["v(rckn)"][late]
    figures["pad_swing_mvpp"] = float(np.max(diff) - np.min(diff)) * 1e3
    return figures, log


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])

    log, saves, tried = None, None, []
    for options in OP_OPTIONS:
        deck, saves = write_deck(env, corner, options)
        try:
            log = ngspice.run(deck, folder, "fwd_clock")
            break
        except ngspice.SimulationError:
            text = (folder / "fwd_clock.log").read_text()
            if not op_failed(text):
                raise
            (folder / f"fwd_clock_op{len(tried) + 1}.log").write_text(text)
            tried.append(options)
    if log is None:
        raise BenchError("no operating point with " + ", nor with ".join(OP_OPTIONS))
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise BenchError("no analysis time in the ngspice log")
    data = ngspice.read_wrdata(folder / "fwd_clock.dat", saves)
    figures, notes = measure(data, vdd)
    if figures["drift_ps"] > SETTLED_PS:
        raise BenchError(f"the pads have not settled: the half-periods move by "
                         f"{figures['drift_ps']:.2f} ps between the two windows")
    figures["analysis_s"] = float(match.group(1))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    notes = [f"operating point failed with {options}" for options in tried] \
        + [f"operating point and run with {OP_OPTIONS[len(tried)]}"] + notes
    (folder / "fwd_clock_bench.log").write_text("\n".join(notes) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as exc:
        print(f"fwd_clock: {exc}", file=sys.stderr)
        sys.exit(2)
