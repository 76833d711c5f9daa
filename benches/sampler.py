#!/usr/bin/env python3
"""sa_sampler at one signoff corner: decision time, trim DAC, memory of the last decision, sampling instant."""

import os
import resource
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
TIMING_EDGES = 7
SEARCH_SPAN = 0.200
SEARCH_STEPS = 11
# The curve below puts every code within 0.5 mV of its threshold at tt, ss and
# ff, so a 2 mV window and five steps resolve each threshold to 0.03 mV. A code
# outside that window is searched again over 16 mV in eight steps.
TRIM_SPAN = 0.002
TRIM_STEPS = 5
WIDE_SPAN = 0.016
WIDE_STEPS = 8
MEMORY_SPAN = 0.002
MEMORY_STEPS = 5
SET_LEVEL = 0.100
STEP_SWING = 0.100
SWEEP_POINTS = 8
SWEEP_ROUNDS = 2
EXTREMES = [(0, 0), (0, 31), (1, 31)]

# trim curve at tt as a fraction of code 31, used only to centre each code's search
SHAPE = [0.000, 0.055, 0.105, 0.160, 0.209, 0.252, 0.298, 0.337, 0.374, 0.415, 0.452, 0.484, 0.523, 0.550, 0.583,
         0.612, 0.642, 0.674, 0.697, 0.722, 0.759, 0.783, 0.803, 0.830, 0.858, 0.876, 0.904, 0.922, 0.943, 0.966,
         0.979, 1.000]

# The bisection moves the input while the sampler precharges, from 66 to 94 ps
# after each source edge, so q and qb have settled and the next edge sees a
# steady input. A drive level starts 97 ps after the edge before its own. A set
# level is taken off again 45 ps after its edge, so the input is back long
# before the searched edge and only the decision, not the input step, is
# remembered.
MOVE_START = 66e-12
MOVE_LENGTH = 28e-12
LEVEL_CHANGE = 97e-12
SET_RELEASE = 45e-12


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"sampler bench: {missing} is not set; run it through signoff")


def deck(header, netlist, body, stop, vectors, data_file, delay, step):
    # Many samplers side by side have no operating point that ngspice finds, so
    # every run starts from zero with the supplies on and settles before the
    # first clock edge.
    return "\n".join([
        "* sa_sampler bench",
        f".include {header}",
        f".include {netlist}",
        ".param vcm={vdd/2}",
        "Vbench vbench 0 {vdd}",
        "Vclock clock_source 0 PULSE(0 {vdd} %g 8p 8p %g %g)" % (delay, PERIOD / 2 - 8e-12, PERIOD),
        body,
        ".options method=gear klu",
        f".tran {step:g} {stop:g} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {' '.join(vectors)}",
        "echo LANE_RUN_COMPLETE",
        ".endc",
        ".end",
    ]) + "\n"


def sampler(index, sign, magnitude, parameters=""):
    """One sampler with its own supply, clock buffer, trim levels, input resistors and output load."""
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
        f"Vdut{index} vdut{index} 0 {{vdd}}",
        f"Rinp{index} inp_source{index} inp{index} 50",
        f"Rinn{index} inn_source{index} inn{index} 50",
    ]
    lines += [f"Vtrim{index}_{k} t{index}_{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(trim)]
    bits = " ".join(f"t{index}_{k}" for k in range(6))
    lines.append(f"X{index} inp{index} inn{index} clk{index} {bits} 0 q{index} qb{index} vdut{index} 0 sa_sampler {parameters}")
    # 10 um of wire on each output, and deser16's first demux on q as in lane_rx.
    # Its clock is parked so that the input latch is open and its always-on
    # keeper holds the old bit, which q must overcome on every change.
    lines += [f"Cq{index} q{index} 0 {{0.2f*10*cscale*wire_scale}}",
              f"Cqb{index} qb{index} 0 {{0.2f*10*cscale*wire_scale}}",
              f"Xdemux{index} q{index} 0 vbench 0 vbench demux{index}_0 demux{index}_1 vbench 0 des_demux2"]
    return lines


def stimulus(index, guess, cycles, span):
    """Differential input of one sampler, edge by edge.

    CYCLES holds one entry a clock edge: ("search", 0) moves the input against
    the decision by span/4, span/8, ..., ("level", v) holds guess + v from before
    that edge to before the next, and ("set", v) holds it only around that edge.
    The moves are charge on a 1 pF integrator, so acc ends at the distance the
    search moved from GUESS.
    """
    moves, levels = ["0 0"], ["0 0"]
    searches = 0
    previous = 0.0

    def change(at, level):
        nonlocal previous
        if level != previous:
            levels.extend([f"{at:.6g} {previous:.7g}", f"{at + 4e-12:.6g} {level:.7g}"])
            previous = level

    for n, (kind, value) in enumerate(cycles):
        edge = EDGE_DELAY + n * PERIOD
        change(max(edge - PERIOD + LEVEL_CHANGE, 1e-12), value if kind in ("level", "set") else 0.0)
        if kind == "set":
            change(edge + SET_RELEASE, 0.0)
        if kind == "search":
            searches += 1
            current = span / 2 ** (searches + 1) * 1e-12 / MOVE_LENGTH
            start = edge + MOVE_START
            moves += [f"{start:.6g} 0", f"{start + 2e-12:.6g} {current:.7g}",
                      f"{start + MOVE_LENGTH:.6g} {current:.7g}", f"{start + MOVE_LENGTH + 2e-12:.6g} 0"]
    return [
        f"Vmove{index} move{index} 0 PWL({' '.join(moves)})",
        f"Vlevel{index} level{index} 0 PWL({' '.join(levels)})",
        f"Cacc{index} acc{index} 0 1p",
        f"Racc{index} acc{index} 0 1G",
        f"Bacc{index} acc{index} 0 I=v(move{index})*(v(q{index})-v(qb{index}))/{{vdd}}",
        f"Binp{index} inp_source{index} 0 V={{vcm}}+({guess:.7g}+v(acc{index})+v(level{index}))/2",
        f"Binn{index} inn_source{index} 0 V={{vcm}}-({guess:.7g}+v(acc{index})+v(level{index}))/2",
    ]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(paths, name, body, stop, vectors, delay=EDGE_DELAY, step=2e-12):
    header, netlist, folder, _ = paths
    data = f"{name}.txt"
    start = child_cpu()
    ngspice.run(deck(header, netlist, "\n".join(body), stop, vectors, data, delay, step), folder, name)
    print(f"run {name}: {child_cpu() - start:.1f} CPU s", file=sys.stderr, flush=True)
    return ngspice.read_wrdata(folder / data, ["time"] + vectors)


def bisect(paths, name, cases, guesses, span, steps, previous=None, parameters=None):
    """Distance that each bisection moved its input from its guess, all in one transient."""
    body = []
    for index, (code, guess) in enumerate(zip(cases, guesses)):
        if previous is None:
            cycles = [("search", 0)] * steps
        else:
            cycles = [("set", previous[index] * SET_LEVEL), ("search", 0)] * steps
        body += stimulus(index, guess, cycles, span)
        body += sampler(index, *code, parameters[index] if parameters else "")
    edges = steps * (1 if previous is None else 2)
    vectors = [f"v(acc{i})" for i in range(len(cases))]
    wave = simulate(paths, name, body, EDGE_DELAY + edges * PERIOD, vectors)
    return [wave[f"v(acc{i})"][-1] for i in range(len(cases))]


def search(paths, name, cases, guesses, span, steps, previous=None, parameters=None, pinned=None):
    """Thresholds of several samplers by bisection, all in one transient.

    CASES holds (sign, magnitude) codes. With PREVIOUS (+1 or -1 for each case)
    every searched edge follows an edge at guess + previous * SET_LEVEL, so the
    sampler's last decision is known. PARAMETERS holds each sampler's device
    offsets as instance parameter text. A threshold outside its window raises,
    or with PINNED (a list) is returned as None and its index appended.
    """
    moved = bisect(paths, name, cases, guesses, span, steps, previous, parameters)
    if pinned is None:
        return measure.search_result(guesses, moved, span, steps)
    found = []
    for index, (guess, distance) in enumerate(zip(guesses, moved)):
        try:
            found.append(float(measure.search_result([guess], [distance], span, steps)[0]))
        except measure.MeasureError:
            found.append(None)
            pinned.append(index)
    return found


def narrow_search(paths, name, cases, guesses, span, steps, previous=None):
    """search() in a narrow window, and once more over WIDE_SPAN for the cases that it pinned."""
    pinned = []
    found = search(paths, name, cases, guesses, span, steps, previous, pinned=pinned)
    if pinned:
        print(f"{name}: searched again over {WIDE_SPAN * 1e3:g} mV: {[cases[k] for k in pinned]}",
              file=sys.stderr)
        again = search(paths, f"{name}_wide", [cases[k] for k in pinned], [guesses[k] for k in pinned],
                       WIDE_SPAN, WIDE_STEPS, None if previous is None else [previous[k] for k in pinned])
        for k, value in zip(pinned, again):
            found[k] = value
    return np.array(found, dtype=float)


def extremes_run(paths):
    """Thresholds at codes +31 and -31 by bisection from 0 V, at the trim run's time step.

    Returns the levels that the timing run drives around and the thresholds, or
    in their place the error of a search that ended at its window's edge.
    """
    moved = bisect(paths, "extremes", EXTREMES[1:], [0.0, 0.0], SEARCH_SPAN, SEARCH_STEPS)
    try:
        ends = measure.search_result([0.0, 0.0], moved, SEARCH_SPAN, SEARCH_STEPS)
    except measure.MeasureError as error:
        ends = error
    return moved, ends


def decision_run(paths, levels):
    """20 mV either side of the threshold at codes 0, +31 and -31, alternating, so the SR latch flips at every edge.

    Each code is driven around its threshold (0 V for code 0, LEVELS for +31 and
    -31) from the first edge, whose decision follows the power-up state of the
    SR latch and is not counted.
    """
    vdd = paths[3]
    alternating = [1, -1] * (TIMING_EDGES // 2 + 1)
    signs = alternating[:TIMING_EDGES]
    body, expected = [], []
    for index, (code, centre) in enumerate(zip(EXTREMES, [0.0] + list(levels))):
        body += stimulus(index, centre, [("level", s * DIFF) for s in signs], SEARCH_SPAN)
        body += sampler(index, *code)
        expected.append([0] + signs[1:])
    stop = EDGE_DELAY + TIMING_EDGES * PERIOD
    vectors = []
    for i in range(len(EXTREMES)):
        vectors += [f"v(clk{i})", f"v(q{i})", f"v(qb{i})"]
    vectors += ["i(vdut0)", "i(vclk0)"]
    wave = simulate(paths, "decision", body, stop, vectors, step=0.5e-12)
    time = wave["time"]

    results = [measure.decision_times(time, wave[f"v(clk{i})"], wave[f"v(q{i})"], wave[f"v(qb{i})"], vdd,
                                      expected[i], count_misses=True) for i in range(len(EXTREMES))]

    edges = measure.clock_edges(time, wave["v(clk0)"], vdd)
    # whole periods of the two-edge pattern
    start, end = edges[1], edges[1 + (TIMING_EDGES - 2) // 2 * 2]
    window = (time >= start) & (time <= end)
    power = -np.trapezoid(wave["i(vdut0)"][window], time[window]) / (end - start) * vdd

    # charge that the buffer puts into the clk pin over one rising half period
    rise = (time >= edges[2] - PERIOD / 4) & (time <= edges[2] + PERIOD / 4)
    charge = np.trapezoid(wave["i(vclk0)"][rise], time[rise])
    return results, power, charge / vdd


def trim_run(paths, ends):
    """Threshold of every one of the 64 trim codes, side by side in one transient.

    Each search is centred on the curve through the thresholds at +31 and -31.
    """
    if isinstance(ends, Exception):
        raise ends
    codes = [(sign, magnitude) for sign in (0, 1) for magnitude in range(32)]
    guesses = [ends[sign] * SHAPE[magnitude] for sign, magnitude in codes]
    thresholds = narrow_search(paths, "trim", codes, guesses, TRIM_SPAN, TRIM_STEPS)
    return codes, np.array(thresholds)


def memory_run(paths, codes, thresholds, trim_pos, trim_neg):
    """Thresholds at codes 0, +31 and -31 after a decision of each sign."""
    position = {code: value for code, value in zip(codes, thresholds)}
    cases = [code for code in EXTREMES for _ in (1, -1)]
    previous = [1, -1] * len(EXTREMES)
    guesses = [position[code] for code in cases]
    found = narrow_search(paths, "memory", cases, guesses, MEMORY_SPAN, MEMORY_STEPS, previous)
    after_high, after_low = found[0::2], found[1::2]
    for code, high, low in zip(EXTREMES, after_high, after_low):
        print(f"code {code}: {high * 1e3:.3f} mV after high, {low * 1e3:.3f} mV after low", file=sys.stderr)
    return (float(np.max(np.abs(after_high - after_low))),
            measure.memory_steps(after_high, after_low, trim_pos, trim_neg))


def decisions(wave, count, vdd, edge=0):
    """Sign of q - qb at the end of the evaluation half period after the given clock edge."""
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
    body = sampler(0, 0, 0) + ["Vinp0 inp_source0 0 {vcm}", "Vinn0 inn_source0 0 {vcm}"]
    wave = simulate(paths, "edge", body, EDGE_DELAY + PERIOD, ["v(clk0)"], step=0.5e-12)
    edges = measure.clock_edges(wave["time"], wave["v(clk0)"], vdd)
    if not edges:
        raise measure.MeasureError("the clock never rose in the edge run")
    edge = edges[0]

    early, late = edge - 40e-12, edge + 40e-12
    half = STEP_SWING / 4
    for round_ in range(SWEEP_ROUNDS):
        times = np.linspace(early, late, SWEEP_POINTS + 2)[1:-1]
        body = []
        for index, step in enumerate(times):
            # 4 ps step of the differential input from -50 mV to +50 mV, centred on STEP
            before, after = step - 2e-12, step + 2e-12
            body += [f"Vinp{index} inp_source{index} 0 PWL(0 {{vcm-{half}}} {before:.6g} {{vcm-{half}}} {after:.6g} {{vcm+{half}}})",
                     f"Vinn{index} inn_source{index} 0 PWL(0 {{vcm+{half}}} {before:.6g} {{vcm+{half}}} {after:.6g} {{vcm-{half}}})"]
            body += sampler(index, 0, 0)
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

    levels, ends = extremes_run(paths)
    results, power, clock_cap = decision_run(paths, levels)
    resolve = [measure.worst_times(r)[0] for r in results]
    latch = max(measure.worst_times(r)[1] for r in results)
    print(f"resolve_ps = {resolve[0] * 1e12:.2f}")
    print(f"resolve_p31_ps = {resolve[1] * 1e12:.2f}")
    print(f"resolve_m31_ps = {resolve[2] * 1e12:.2f}")
    print(f"latch_ps = {latch * 1e12:.2f}")
    print(f"missed_decisions = {sum(measure.missed(r) for r in results)}")
    print(f"clk_cap_ff = {clock_cap * 1e15:.3f}")
    print(f"power_uw = {power * 1e6:.2f}", flush=True)

    # A sampler that cannot be measured leaves its figures out, and signoff
    # fails every row that lacks one. Only a failed simulation stops the bench.
    try:
        codes, thresholds = trim_run(paths, ends)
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

        memory_mv, memory_steps = memory_run(paths, codes, thresholds, positive, negative)
        print(f"memory_mv = {memory_mv * 1e3:.3f}")
        print(f"memory_steps = {memory_steps:.3f}", flush=True)
    except measure.MeasureError as error:
        print(f"sampler bench: trim and memory not measured: {error}", file=sys.stderr)

    try:
        print(f"sample_ps = {sampling_run(paths) * 1e12:.2f}")
    except measure.MeasureError as error:
        print(f"sampler bench: sampling instant not measured: {error}", file=sys.stderr)
    print(f"cpu_s = {child_cpu():.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
