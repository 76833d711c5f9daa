#!/usr/bin/env python3
"""sa_sampler at one signoff corner: decision time, trim DAC, sampling instant, clock load and power."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import ngspice  # noqa: E402
import sampler_measure as measure  # noqa: E402

PERIOD = 125e-12
EDGE_DELAY = 30e-12
DIFF = 0.020
STEP_SWING = 0.100
TRIM_BRACKET = 0.100
TRIM_RUNS = 12
TRIM_EDGE_DELAY = 4e-12
SET_LEVEL = 0.200
SWEEP_POINTS = 8
SWEEP_ROUNDS = 3


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"sampler bench: {missing} is not set; run it through signoff")


def deck(header, netlist, body, stop, vectors, data_file, delay, step):
    # the netlist file has no final newline, so it is included and never pasted
    return "\n".join([
        "* sa_sampler bench",
        f".include {header}",
        f".include {netlist}",
        ".param vcm={vdd/2}",
        "Vbench vbench 0 {vdd}",
        "Vdut vdut 0 {vdd}",
        "Vclock clock_source 0 PULSE(0 {vdd} %g 8p 8p %g %g)" % (delay, PERIOD / 2 - 8e-12, PERIOD),
        body,
        ".options method=gear klu",
        f".tran {step:g} {stop:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(vectors)}",
        "echo LANE_RUN_COMPLETE",
        ".endc",
        ".end",
    ]) + "\n"


def sampler(index, inp, inn, sign, magnitude):
    """One sampler with its own clock buffer, trim levels and output load."""
    trim = [(magnitude >> k) & 1 for k in range(5)] + [sign]
    lines = [
        # clk_rx's buffer stands in behind 100 ohm, with 5 um of wire to the clk pin
        f"Rclock{index} clock_source clock_in{index} 100",
        f"Nbuf{index}a clock_mid{index} clock_in{index} vbench vbench pmos_lvt l=20n nfin=2",
        f"Nbuf{index}b clock_mid{index} clock_in{index} 0 0 nmos_lvt l=20n nfin=2",
        f"Nbuf{index}c clock_out{index} clock_mid{index} vbench vbench pmos_lvt l=20n nfin=6",
        f"Nbuf{index}d clock_out{index} clock_mid{index} 0 0 nmos_lvt l=20n nfin=6",
        f"Cmid{index} clock_mid{index} 0 {{0.15f*cscale*wire_scale}}",
        f"Cclk{index} clock_out{index} 0 {{0.2f*5*cscale*wire_scale}}",
        # sits at the pin, so the charge it sees leaves out the wire
        f"Vclk{index} clock_out{index} clk{index} 0",
    ]
    lines += [f"Vtrim{index}_{k} t{index}_{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(trim)]
    bits = " ".join(f"t{index}_{k}" for k in range(6))
    lines.append(f"X{index} {inp} {inn} clk{index} {bits} q{index} qb{index} vdut 0 sa_sampler")
    # des_demux2 input (1 fF) and 1 um of wire on each output
    lines += [f"Cq{index} q{index} 0 {{1f*cscale+0.2f*1*cscale*wire_scale}}",
              f"Cqb{index} qb{index} 0 {{1f*cscale+0.2f*1*cscale*wire_scale}}"]
    return lines


def inputs(index, positive, negative):
    """Input sources behind 50 ohm on each side."""
    return [f"Vinp{index} inp_source{index} 0 {positive}", f"Vinn{index} inn_source{index} 0 {negative}",
            f"Rinp{index} inp_source{index} inp{index} 50", f"Rinn{index} inn_source{index} inn{index} 50"]


def simulate(paths, name, body, stop, vectors, delay=EDGE_DELAY, step=0.25e-12):
    header, netlist, folder, _ = paths
    data = f"{name}.txt"
    ngspice.run(deck(header, netlist, "\n".join(body), stop, vectors, data, delay, step), folder, name)
    return ngspice.read_wrdata(folder / data, ["time"] + vectors)


def alternating_pwl(levels, rise=5e-12):
    """Differential halves that step between LEVELS at every falling clock edge."""
    points_p, points_n = [], []
    for k, level in enumerate(levels):
        start = EDGE_DELAY + PERIOD / 2 + (k - 1) * PERIOD if k else 0.0
        begin = start + rise if k else 0.0
        end = EDGE_DELAY + PERIOD / 2 + k * PERIOD
        for time in (begin, end):
            points_p.append(f"{time:.4g} {{vcm+{level / 2:.6g}}}")
            points_n.append(f"{time:.4g} {{vcm-{level / 2:.6g}}}")
    return "PWL(" + " ".join(points_p) + ")", "PWL(" + " ".join(points_n) + ")"


def decision_run(paths):
    """Alternating 20 mV input, so the SR latch flips at every edge in both directions."""
    vdd = paths[3]
    signs = [1, -1, 1, -1, 1, -1]
    positive, negative = alternating_pwl([s * DIFF for s in signs])
    body = inputs(0, positive, negative) + sampler(0, "inp0", "inn0", 0, 0)
    stop = EDGE_DELAY + len(signs) * PERIOD
    vectors = ["v(clk0)", "v(q0)", "v(qb0)", "i(vdut)", "i(vclk0)"]
    wave = simulate(paths, "decision", body, stop, vectors)
    time = wave["time"]
    # the first edge starts from the power-up state of the SR latch
    results = measure.decision_times(time, wave["v(clk0)"], wave["v(q0)"], wave["v(qb0)"], vdd, [0] + signs[1:])
    resolve, latch = measure.worst_times(results)

    edges = measure.clock_edges(time, wave["v(clk0)"], vdd)
    start, end = edges[1], edges[-1]
    window = (time >= start) & (time <= end)
    power = -np.trapezoid(wave["i(vdut)"][window], time[window]) / (end - start) * vdd

    # charge that the buffer puts into the clk pin over one rising half period
    rise = (time >= edges[2] - PERIOD / 4) & (time <= edges[2] + PERIOD / 4)
    charge = np.trapezoid(wave["i(vclk0)"][rise], time[rise])
    return resolve, latch, power, charge / vdd


def trim_run(paths):
    """Threshold of every trim code by bisection on the decision, all 64 codes side by side.

    Each run starts from reset with the SR latch at its metastable midpoint, so
    the last decision does not pull the threshold either way.
    """
    vdd = paths[3]
    codes = [(sign, magnitude) for sign in (0, 1) for magnitude in range(32)]
    low = np.full(len(codes), -TRIM_BRACKET)
    high = np.full(len(codes), TRIM_BRACKET)
    for iteration in range(TRIM_RUNS):
        trial = (low + high) / 2
        body = []
        for index, (code, level) in enumerate(zip(codes, trial)):
            body += inputs(index, f"{{vcm+{level / 2:.7g}}}", f"{{vcm-{level / 2:.7g}}}")
            body += sampler(index, f"inp{index}", f"inn{index}", *code)
        vectors = ["v(clk0)"] + [f"v(q{i})" for i in range(len(codes))] + [f"v(qb{i})" for i in range(len(codes))]
        wave = simulate(paths, f"trim{iteration}", body, TRIM_EDGE_DELAY + 0.75 * PERIOD, vectors,
                        TRIM_EDGE_DELAY, step=1e-12)
        low, high = measure.bisect(low, high, decisions(wave, len(codes), vdd))
    thresholds = (low + high) / 2
    if np.any(np.abs(thresholds) > TRIM_BRACKET * (1 - 2.0 ** (1 - TRIM_RUNS))):
        raise measure.MeasureError("a trim threshold lies at the edge of the search bracket")
    return codes, thresholds


def hysteresis_run(paths):
    """Thresholds at codes 0, +31 and -31 after a decision of each sign (a 200 mV input one period earlier)."""
    vdd = paths[3]
    cases = [(code, previous) for code in ((0, 0), (0, 31), (1, 31)) for previous in (1, -1)]
    low = np.full(len(cases), -TRIM_BRACKET)
    high = np.full(len(cases), TRIM_BRACKET)
    change = TRIM_EDGE_DELAY + PERIOD / 2 + 20e-12
    for iteration in range(TRIM_RUNS):
        trial = (low + high) / 2
        body = []
        for index, ((code, previous), level) in enumerate(zip(cases, trial)):
            first = previous * SET_LEVEL / 2
            body += inputs(index,
                           f"PWL(0 {{vcm+{first}}} {change:.4g} {{vcm+{first}}} {change + 5e-12:.4g} {{vcm+{level / 2:.7g}}})",
                           f"PWL(0 {{vcm-{first}}} {change:.4g} {{vcm-{first}}} {change + 5e-12:.4g} {{vcm-{level / 2:.7g}}})")
            body += sampler(index, f"inp{index}", f"inn{index}", *code)
        vectors = ["v(clk0)"] + [f"v(q{i})" for i in range(len(cases))] + [f"v(qb{i})" for i in range(len(cases))]
        wave = simulate(paths, f"hysteresis{iteration}", body, TRIM_EDGE_DELAY + 1.75 * PERIOD, vectors,
                        TRIM_EDGE_DELAY, step=1e-12)
        low, high = measure.bisect(low, high, decisions(wave, len(cases), vdd, edge=1))
    thresholds = (low + high) / 2
    if np.any(np.abs(thresholds) > TRIM_BRACKET * (1 - 2.0 ** (1 - TRIM_RUNS))):
        raise measure.MeasureError("a threshold after a set decision lies at the edge of the search bracket")
    return measure.hysteresis(thresholds[0::2], thresholds[1::2])


def decisions(wave, count, vdd, edge=0):
    """Sign of q - qb at the end of the evaluation half period after the given clock edge.

    The searches hold the input within microvolts of a threshold in their last
    runs, where a sampler may still be metastable, so the sign alone is taken. A
    sampler that never decides ends at the edge of its search and fails there.
    """
    time = wave["time"]
    edges = measure.clock_edges(time, wave["v(clk0)"], vdd)
    if len(edges) <= edge:
        raise measure.MeasureError("the clock did not rise often enough")
    index = np.searchsorted(time, edges[edge] + PERIOD / 2 - 5e-12)
    if index >= time.size:
        raise measure.MeasureError("the run stopped before the end of its evaluation")
    difference = np.array([wave[f"v(q{i})"][index] - wave[f"v(qb{i})"][index] for i in range(count)])
    return difference > 0


def sampling_run(paths):
    """Sampling instant: the input step time, from the clk edge, at which the decision flips."""
    vdd = paths[3]
    # where the clk pin crosses vdd/2, from a run with the data held
    body = inputs(0, "{vcm}", "{vcm}") + sampler(0, "inp0", "inn0", 0, 0)
    wave = simulate(paths, "edge", body, EDGE_DELAY + PERIOD, ["v(clk0)"])
    edges = measure.clock_edges(wave["time"], wave["v(clk0)"], vdd)
    if not edges:
        raise measure.MeasureError("the clock never rose in the edge run")
    edge = edges[0]

    early, late = edge - 40e-12, edge + 40e-12
    for round_ in range(SWEEP_ROUNDS):
        times = np.linspace(early, late, SWEEP_POINTS + 2)[1:-1]
        body = []
        for index, step in enumerate(times):
            half = STEP_SWING / 4
            # 4 ps step of the differential input from -50 mV to +50 mV, centred on STEP
            before, after = step - 2e-12, step + 2e-12
            body += inputs(index,
                           f"PWL(0 {{vcm-{half}}} {before:.6g} {{vcm-{half}}} {after:.6g} {{vcm+{half}}})",
                           f"PWL(0 {{vcm+{half}}} {before:.6g} {{vcm+{half}}} {after:.6g} {{vcm-{half}}})")
            body += sampler(index, f"inp{index}", f"inn{index}", 0, 0)
        vectors = ["v(clk0)"] + [f"v(q{i})" for i in range(len(times))] + [f"v(qb{i})" for i in range(len(times))]
        wave = simulate(paths, f"sampling{round_}", body, edge + PERIOD / 2, vectors, step=0.5e-12)
        decided = decisions(wave, len(times), vdd)
        if round_ == 0 and (decided.all() or not decided.any()):
            raise measure.MeasureError("the sampling instant lies outside 40 ps either side of the clk edge")
        grid = np.concatenate(([early], times, [late]))
        seen = np.concatenate(([True], decided, [False]))
        early, late = measure.flip_time(grid, seen)
    return (early + late) / 2 - edge


def main():
    paths = environment()
    folder = paths[2]

    resolve, latch, power, clock_cap = decision_run(paths)
    print(f"resolve_ps = {resolve * 1e12:.2f}")
    print(f"latch_ps = {latch * 1e12:.2f}")
    print(f"clk_cap_ff = {clock_cap * 1e15:.3f}")
    print(f"power_uw = {power * 1e6:.2f}", flush=True)

    codes, thresholds = trim_run(paths)
    with open(folder / "trim_thresholds.csv", "w") as table:
        table.write("t5,magnitude,threshold_mv\n")
        for (sign, magnitude), value in zip(codes, thresholds):
            table.write(f"{sign},{magnitude},{value * 1e3:.3f}\n")
    positive, negative, step, reversals = measure.trim_figures(codes, thresholds)
    print(f"trim_pos_mv = {positive * 1e3:.2f}")
    print(f"trim_neg_mv = {negative * 1e3:.2f}")
    print(f"trim_step_mv = {step * 1e3:.3f}")
    print(f"trim_reversals = {reversals}")
    print(f"offset_code0_mv = {(thresholds[0] + thresholds[32]) / 2 * 1e3:.3f}", flush=True)

    print(f"sample_ps = {sampling_run(paths) * 1e12:.2f}", flush=True)
    print(f"hysteresis_mv = {hysteresis_run(paths) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
