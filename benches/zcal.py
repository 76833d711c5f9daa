#!/usr/bin/env python3
"""Impedance-calibration replica and comparator bench, one corner a run."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import ngspice  # noqa: E402
import driver  # noqa: E402
import driver_measure as dm  # noqa: E402
import zcal_measure as zm  # noqa: E402

REPLICA_PORTS = (" ".join(f"pu_en{k}" for k in range(7)) + " pu_half "
                 + " ".join(f"pd_en{k}" for k in range(7)) + " pd_half")
WINDOW_PS = 200
EDGE_PS = 10
# The bench's own code sweep holds each code for 300 ps. At ss with doubled wire
# loads the pad settles with a time constant of 35 to 40 ps, and a pull-down step
# that turns group 6 on glitches zcal_mid for its first 150 ps, so 200 ps windows
# left up to 1.6 mV of drift in their last 40 ps. The engine waits 32 ns a step.
SWEEP_WINDOW_PS = 300
DENSE = 8

# comparator search: a bisection over +-24 mV in eight decisions centres a fine
# sweep of 0.25 mV steps over +-1 mV, up and back down for the hysteresis
CLOCK_PS = 1000
BISECT_SPAN = 48e-3
BISECT_STEPS = 8
FINE_STEP = 0.25e-3
FINE_SPAN = 1e-3
# the input moves while the clock is low, between decisions
MOVE_PS = CLOCK_PS // 4
MOVE_LENGTH_PS = 28
# Threshold offsets of every comparator device, drawn with a fixed seed each.
# The sigma of a one-fin device falls with the square root of the fin count.
SIGMA_MV_ONE_FIN = 20.0
SEEDS = (1, 2, 3)


def swept_codes(nominal):
    """Every fourth code, and every code within DENSE of the nominal one."""
    return sorted(set(range(0, 128, 4)) | {127} | set(range(max(nominal - DENSE, 0), min(nominal + DENSE, 127) + 1)))


def replica_plan(codes):
    """One dict a window: both sweeps of the replica and the half-weight units."""
    plan = []
    for code in swept_codes(codes[0]):
        plan.append({"tag": f"pu{code}", "pu": code, "pu_half": 0, "pd": 0, "pd_half": 0})
    plan.append({"tag": "pu_half", "pu": codes[0], "pu_half": 1, "pd": 0, "pd_half": 0})
    for code in swept_codes(codes[1]):
        plan.append({"tag": f"pd{code}", "pu": codes[0], "pu_half": 1, "pd": code, "pd_half": 0})
    plan.append({"tag": "pd_half", "pu": codes[0], "pu_half": 1, "pd": codes[1], "pd_half": 1})
    return plan


def pwl(levels, window_ps=WINDOW_PS, edge_ps=EDGE_PS):
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            t = index * window_ps
            points.append(f"{t}p {levels[index - 1]}")
            points.append(f"{t + edge_ps}p {levels[index]}")
    return " ".join(points)


def replica_deck(env, plan, window_ps=WINDOW_PS):
    vdd = env["vdd"]
    lines = driver.preamble("* calibration bench, replica resistance against code", env)[:-1]
    lines += [f".include {ROOT / 'spice' / 'zcal_replica.sp'}", ""]
    lines += ["vsup vdd 0 {vdd}", "vss vss 0 0"]
    for leg in ("pu", "pd"):
        for k in range(7):
            lines.append(f"v{leg}_en{k} {leg}_en{k} 0 pwl({pwl([vdd * (w[leg] >> k & 1) for w in plan], window_ps)})")
        lines.append(f"v{leg}_half {leg}_half 0 pwl({pwl([vdd * w[f'{leg}_half'] for w in plan], window_ps)})")
    lines += [
        "vclk zcal_clk 0 0",
        "vswap zcal_swap 0 0",
        "vsel zcal_sel 0 0",
        f"Xrep {REPLICA_PORTS} zcal_sel zcal_swap zcal_clk zcal_out zcal_pad vdd vss zcal_replica",
        "* reference resistor at the bump, 1 %",
        "Cpad zcal_pad vss {150f*cscale}",
        "Rref zcal_pad rref_i {200*rref_scale}",
        "vrref rref_i 0 0",
        "",
        ".options klu",
        ".control",
        f"tran 5p {len(plan) * window_ps}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['folder']}/replica.txt v(zcal_pad) v(xrep.zcal_mid) i(vrref)",
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_cell(netlist):
    """The zcal_comp subcircuit's lines from the cell netlist and the files that it includes."""
    netlist = Path(netlist)
    netlist_text = netlist.read_text()
    for name in re.findall(r'^\.include\s+"?([^"\s]+)"?', netlist_text, re.M | re.I):
        path = Path(name) if Path(name).is_absolute() else netlist.parent / name
        netlist_text += "\n" + path.read_text()
    match = re.search(r"^\.subckt zcal_comp .*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise zm.MeasureError("no zcal_comp subcircuit in the cell netlist")
    return match.group(0)


def with_offsets(cell, seed):
    """A copy of the comparator named zcal_comp_sSEED whose devices carry threshold offsets."""
    rng = np.random.default_rng(seed)
    lines = []
    for line in cell.splitlines():
        if line.lower().startswith(".subckt"):
            line = line.replace("zcal_comp", f"zcal_comp_s{seed}", 1)
        elif line.startswith("N"):
            fins = re.search(r"nfin=\{?([0-9.]+)\}?", line)
            if not fins:
                raise zm.MeasureError(f"no fin count in {line}")
            sigma = SIGMA_MV_ONE_FIN * 1e-3 / np.sqrt(float(fins.group(1)))
            line = f"{line} delvtrand={rng.normal(0, sigma):.6g}"
        lines.append(line)
    return "\n".join(lines)


def stair(centre, span, step, both=True):
    """Differential inputs of a sweep around CENTRE, up and then (if both) down, one a clock period."""
    up = centre + np.arange(-span, span + step / 2, step)
    return np.concatenate([up, up[::-1]]) if both else up


def sweep_source(tag, levels):
    """Input of one comparator that steps through LEVELS, one a clock period."""
    points = [f"0 {{vdd/2+({levels[0]:.6g})}}"]
    for index in range(1, len(levels)):
        t = index * CLOCK_PS + MOVE_PS
        points.append(f"{t}p {{vdd/2+({levels[index - 1]:.6g})}}")
        points.append(f"{t + EDGE_PS}p {{vdd/2+({levels[index]:.6g})}}")
    return [f"vin_{tag} ins_{tag} 0 pwl({' '.join(points)})"]


def bisection_source(tag, steps, span):
    """Input of one comparator that moves against each decision by span/4, span/8, ...

    Each move is charge on a 1 pF integrator, so acc ends at the distance that
    the search moved from the middle of its window.
    """
    moves = ["0 0"]
    for step in range(1, steps + 1):
        current = span / 2 ** (step + 1) * 1e-12 / (MOVE_LENGTH_PS * 1e-12)
        start = step * CLOCK_PS + MOVE_PS
        moves += [f"{start}p 0", f"{start + 2}p {current:.7g}",
                  f"{start + MOVE_LENGTH_PS}p {current:.7g}", f"{start + MOVE_LENGTH_PS + 2}p 0"]
    return [
        f"vmove_{tag} move_{tag} 0 pwl({' '.join(moves)})",
        f"Cacc_{tag} acc_{tag} 0 1p",
        f"Racc_{tag} acc_{tag} 0 1G",
        f"Bacc_{tag} acc_{tag} 0 I=v(move_{tag})*(2*v(out_{tag})/{{vdd}}-1)",
        f"Bin_{tag} ins_{tag} 0 V={{vdd/2}}+v(acc_{tag})",
    ]


def comparator_deck(env, cells, sources, name, stop_ps, extra=()):
    """Every comparator on its own input, so that each can search around its own threshold.

    SOURCES maps each comparator to the lines that drive its input source node.
    """
    vdd = env["vdd"]
    clock = f"pulse(0 {vdd} {CLOCK_PS // 2}p 20p 20p {CLOCK_PS // 2 - 20}p {CLOCK_PS}p)"
    lines = [
        f"* calibration bench, comparator decisions with and without the swap, {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
    ]
    lines += [with_offsets(cells, seed) for seed in SEEDS]
    lines += [
        "",
        "vsup vdd 0 {vdd}",
        "vss vss 0 0",
        "vswon swon 0 {vdd}",
        "* An inverter stand-in for the clock driver stopped the run at ff with \"timestep",
        "* too small\" on its inner node, so the clock comes through a source resistance.",
        f"vck src_ck 0 {clock}",
        "Rck src_ck clk 200",
        "Cw_clk clk vss {0.2f*20*cscale*wire_scale}",
    ]
    vectors = []
    for key, source in sources.items():
        instance, seed, swap = key
        cell = "zcal_comp" if seed is None else f"zcal_comp_s{seed}"
        tag = f"{instance}_{swap}"
        lines += [f"* {tag}: replica node behind 100 ohm and its pad, reference behind its divider"]
        lines += source
        lines += [
            f"Rin_{tag} ins_{tag} inp_{tag} {{100*rscale}}",
            f"Cin_{tag} inp_{tag} vss {{150f*cscale}}",
            f"vref_{tag} refs_{tag} 0 {{vdd/2}}",
            f"Rref_{tag} refs_{tag} inn_{tag} {{10k*rscale}}",
            f"Cref_{tag} inn_{tag} vss {{200f*cscale}}",
            f"X{tag} inp_{tag} inn_{tag} {'swon' if swap else 'vss'} clk out_{tag} vdd vss {cell}",
            f"Cl_{tag} out_{tag} vss {{1f*cscale}}",
        ]
        vectors += [f"v(inp_{tag})", f"v(inn_{tag})", f"v(out_{tag})"]
        vectors += [f"v({net}_{tag})" for net in extra]
    lines += [
        "",
        "* At ff the run stopped at clock edges with \"timestep too small\", after singular",
        "* thermal nodes of the devices. A 1 pS shunt on every node and a 2 ps step limit",
        "* let it run, where 4 and 5 ps limits, slower edges and gear did not.",
        ".options klu rshunt=1e12",
        ".control",
        f"tran 2p {stop_ps}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['folder']}/{name}.txt " + " ".join(vectors),
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bisection_centres(env, name):
    """Where each comparator's bisection ended, from its integrator at the end of the run."""
    names = ["time"] + [f"v(acc_{key[0]}_{key[2]})" for key in comparators()]
    wave = ngspice.read_wrdata(env["folder"] / f"{name}.txt", names)
    moved = [wave[f"v(acc_{key[0]}_{key[2]})"][-1] for key in comparators()]
    found = zm.bisection_result(moved, BISECT_SPAN, BISECT_STEPS)
    return dict(zip(comparators(), found))


def comparators():
    """(instance, seed, swap) of every comparator: no offsets, then one for each seed."""
    keys = []
    for instance, seed in [("n", None)] + [(f"s{seed}", seed) for seed in SEEDS]:
        keys += [(instance, seed, 0), (instance, seed, 1)]
    return keys


def thresholds(env, name, sweeps, both=True):
    """Threshold of each comparator from its up and down sweep, mean and hysteresis.

    A sweep that only goes up gives its rising threshold and no hysteresis.
    """
    vdd = env["vdd"]
    names = ["time"]
    for instance, _, swap in sweeps:
        names += [f"v(inp_{instance}_{swap})", f"v(inn_{instance}_{swap})", f"v(out_{instance}_{swap})"]
    wave = ngspice.read_wrdata(env["folder"] / f"{name}.txt", names)
    results = {}
    for key, levels in sweeps.items():
        tag = f"{key[0]}_{key[2]}"
        # the input is read at the pins just before the clock rises, the decision just before it falls
        edges = (np.arange(len(levels)) * CLOCK_PS + CLOCK_PS // 2 - 5) * 1e-12
        instants = (np.arange(len(levels)) * CLOCK_PS + CLOCK_PS * 0.95) * 1e-12
        differential = np.interp(edges, wave["time"], wave[f"v(inp_{tag})"] - wave[f"v(inn_{tag})"])
        decided = zm.decisions_at(wave["time"], wave[f"v(out_{tag})"], instants, vdd)
        half = len(levels) // 2 if both else len(levels)
        band = 4 * abs(levels[1] - levels[0])
        rising, rising_band = zm.threshold(differential[:half], decided[:half], band)
        if not both:
            results[key] = (rising, None, rising_band)
            continue
        falling, falling_band = zm.threshold(differential[half:], decided[half:], band)
        results[key] = ((rising + falling) / 2, rising - falling, max(rising_band, falling_band))
    return results


def replica_figures(env, plan, codes):
    vdd = env["vdd"]
    wave = ngspice.read_wrdata(env["folder"] / "replica.txt", ["time", "v(zcal_pad)", "v(xrep.zcal_mid)", "i(vrref)"])
    time = wave["time"]
    index = {w["tag"]: k for k, w in enumerate(plan)}

    def at(tag, vector, tolerance):
        k = index[tag]
        return dm.settled(time, wave[vector], k * SWEEP_WINDOW_PS * 1e-12, (k + 1) * SWEEP_WINDOW_PS * 1e-12,
                          tolerance)

    def pull_up(tag):
        return zm.pull_up_resistance(vdd, at(tag, "v(zcal_pad)", 5e-4), at(tag, "i(vrref)", 3e-6))

    figures = {}
    # conductance is close to a line in the code, so the codes between swept ones are interpolated
    every = np.arange(128)
    swept = swept_codes(codes[0])
    pu_ohm = 1 / np.interp(every, swept, [1 / pull_up(f"pu{c}") for c in swept])
    pu_half = 1 / pull_up("pu_half") - 1 / pu_ohm[codes[0]]
    reference = pull_up("pu_half")
    # the search balances against the reference as built, 1 % off 200 ohm at ss and ff
    rref = at("pu_half", "v(zcal_pad)", 5e-4) / at("pu_half", "i(vrref)", 3e-6)
    swept = swept_codes(codes[1])
    pd_ohm = 1 / np.interp(every, swept, [1 / zm.pull_down_resistance(vdd, at(f"pd{c}", "v(xrep.zcal_mid)", 5e-4),
                                                                       reference) for c in swept])
    pd_half = 1 / zm.pull_down_resistance(vdd, at("pd_half", "v(xrep.zcal_mid)", 5e-4), reference) - 1 / pd_ohm[codes[1]]

    for leg, ohm, half in (("pu", pu_ohm, pu_half), ("pd", pd_ohm, pd_half)):
        conductance = 1 / ohm
        slope, fixed = np.polyfit(np.arange(128), conductance, 1)
        figures[f"{leg}_unit_us"] = 1e6 * slope
        figures[f"{leg}_fixed_us"] = 1e6 * fixed
        figures[f"{leg}_half_us"] = 1e6 * half
        figures[f"{leg}_half_ratio"] = half / slope
        figures[f"{leg}_line_error_pct"] = 100 * np.max(np.abs(conductance - (fixed + slope * np.arange(128))) / conductance)
        for code in list(range(0, 128, 16)) + [127]:
            figures[f"{leg}_ohm_code{code}"] = ohm[code]
        target = rref if leg == "pu" else 1 / (1 / pu_ohm[codes[0]] + pu_half)
        twice = zm.half_unit_code(conductance, half, target)
        figures[f"{leg}_code_x2"] = twice
        figures[f"{leg}_code"] = int(np.floor(twice / 2 + 0.5))
        figures[f"{leg}_nominal_ohm"] = ohm[codes[0 if leg == "pu" else 1]]
    code = figures["pu_code"]
    figures["pu_match_ohm"] = pu_ohm[min(code, 127)]
    figures["pu_match_error_pct"] = 100 * (figures["pu_match_ohm"] / rref - 1)
    figures["rref_ohm"] = rref
    figures["pd_reference_ohm"] = reference
    return figures


def comparator_figures(results):
    figures = {}
    chopped = []
    bands = []
    for instance, seed in [("n", None)] + [(f"s{seed}", seed) for seed in SEEDS]:
        offsets = []
        for swap in (0, 1):
            offset, hysteresis, band = results[(instance, seed, swap)]
            offsets.append(offset)
            figures[f"offset_{instance}_swap{swap}_mv"] = 1e3 * offset
            figures[f"hysteresis_{instance}_swap{swap}_mv"] = 1e3 * hysteresis
            bands.append(band)
        figures[f"offset_{instance}_chopped_mv"] = 1e3 * zm.chopped_offset(*offsets)
        chopped.append(abs(zm.chopped_offset(*offsets)))
    figures["offset_raw_worst_mv"] = 1e3 * max(abs(offset) for offset, _, _ in results.values())
    figures["decision_band_mv"] = 1e3 * max(bands)
    figures["offset_chopped_mv"] = 1e3 * max(chopped)
    return figures


def main():
    env = driver.environment()
    codes = driver.NOMINAL_CODES[env["corner"]]
    plan = replica_plan(codes)
    cells = comparator_cell(env["netlist"])
    figures = {}

    def run(name, text):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        ngspice.run(text, env["folder"], name)
        figures[f"cpu_{name}_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    run("replica", replica_deck(env, plan, SWEEP_WINDOW_PS))

    # The bisection centres the fine sweep, which alone gives the figures.
    sources = {key: bisection_source(f"{key[0]}_{key[2]}", BISECT_STEPS, BISECT_SPAN) for key in comparators()}
    run("bisection", comparator_deck(env, cells, sources, "bisection",
                                     BISECT_STEPS * CLOCK_PS + 300, extra=("acc",)))
    centres = bisection_centres(env, "bisection")
    sweeps = {key: stair(centres[key], FINE_SPAN, FINE_STEP) for key in comparators()}
    sources = {key: sweep_source(f"{key[0]}_{key[2]}", levels) for key, levels in sweeps.items()}
    run("fine", comparator_deck(env, cells, sources, "fine", len(next(iter(sweeps.values()))) * CLOCK_PS))
    results = thresholds(env, "fine", sweeps)

    figures.update(replica_figures(env, plan, codes))
    figures.update(comparator_figures(results))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, dm.MeasureError, zm.MeasureError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
