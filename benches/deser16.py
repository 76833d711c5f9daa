#!/usr/bin/env python3
"""deser16 with known even and odd streams: bit errors, bit mapping, word launch timing and the first stage's launch window."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import clk_rx  # noqa: E402
from measure.clock import MeasureError, clock_shape, crossings  # noqa: E402
from measure.deser import WIDTH, best_mapping, launch_margins, launch_window, sample_bits, stream_fit  # noqa: E402
from measure.ngspice import DONE, SimulationError, read_wrdata, run  # noqa: E402

PERIOD = 125e-12
WORD = 8 * PERIOD
EDGE = 15e-12
DATA_EDGE = 12e-12
SOURCE_OHMS = 2000
WORDS = 13
FIRST_WORD_TIME = 2.25e-9
SEED = 16

# Sampler clock-to-output moves with the input amplitude, so each decision
# is launched at either end of its range, picked at random.
LAUNCHES = (20e-12, 60e-12)

# the latest decision that the locked sampler row allows
SAMPLER_LATEST = 60e-12

# Gear integration with a 4 ps step limit stops at ff with a time step too
# small on ckd, so both decks integrate with the trapezoidal rule. With ckd's
# own 10 ps edges at ff the sweep stopped at 4 ps too, and runs at 2 ps.
MAX_STEP = 2e-12
CHECK_STEP = 2e-12

# Gmin stepping never converges on the word check and costs about 2600
# iterations before source stepping finds the same operating point, so the
# check starts with source stepping. The sweep keeps gmin stepping, which
# converges on it at ss and ff, where source stepping would start its
# dividers in the other state. With div2's 16-fin outputs the check's step
# collapsed on ckd at ff, so it runs with a 2 ps step limit and a shunt on
# every node. With clk_rx's strong sampler-clock stages ckd's edges changed,
# and source stepping failed at tt with doubled wire loads behind 1 Tohm
# shunts, while 100 Gohm converges. With the synchroniser in deser16 it
# failed at ss with doubled wire loads behind 100 Gohm, in reset or not, and
# once the clock gate grew, behind 10 Gohm too. 1 Gohm converges in 2 s
# there, and its 0.7 nA a node moves no node that a gate drives.
SWEEP_OPTIONS = ".options method=trap"
CHECK_OPTIONS = ".options method=trap gminsteps=0 rshunt=1e9"

# Each of those failed at some corner once the gate was in: the sweep's
# operating point at ff, as drawn and doubled, and the check's first time
# point at ss. A deck that fails is run again with the next options, and the
# log names the options that ran.
SWEEP_RETRIES = (".options method=trap rshunt=1e10", ".options method=trap rshunt=1e9")
CHECK_RETRIES = (".options method=trap gminsteps=0 rshunt=1e10", ".options method=trap rshunt=1e9")

# With the synchroniser in deser16, the check's operating point failed at ss
# with doubled wire loads while the reset was held off, so the check starts
# in reset and releases it at RELEASE, and the synchroniser then starts the
# dividers on a whole ckd pulse. The words are read from FIRST_WORD_TIME on.
RELEASE = 0.2e-9
RELEASE_EDGE = 20e-12

# First-stage sweep. Each test launch follows a bit launched at SAFE_LAUNCH
# and carries the opposite value, so a late test bit and an early one that
# overwrites the bit before it both show as a wrong bit.
SAFE_LAUNCH = 40e-12
SWEEP = np.arange(-70e-12, 126e-12, 5e-12)
SWEEP_LEAD = 6
SWEEP_SEED = 26

# ckd and ckdb repeat clk_rx's own, measured behind the long channel with the
# divider and 30 um of wire on them. Behind 20 ohm the sweep stopped at ff on
# a time step too small at a ckd edge, so the sources keep the 100 ohm of the
# former bench clock.
DIVIDER_PERIODS = 8
DIVIDER_OHMS = 100

# At 7 digits two time points a fraction of a femtosecond apart at a
# breakpoint printed equal in the sweep at ff with doubled wire loads.
PRINT_DIGITS = 12

# Each source starts at the level that its first edge after FIRST_EDGE
# leaves, so no edge is cut off at t = 0.
FIRST_EDGE = 30e-12

# word bus and word clock to the logic, 50 um each as in lane_rx, plus a flip-flop input
LOAD = "{0.2f*50*cscale*wire_scale + 0.5f}"


def pwl(times, levels, vdd):
    """PWL text for a logic stream that takes LEVELS[k] at TIMES[k] with a DATA_EDGE ramp."""
    points = [(0.0, levels[0] * vdd)]
    for t, previous, level in zip(times[1:], levels[:-1], levels[1:]):
        if level != previous:
            points += [(t - DATA_EDGE / 2, previous * vdd), (t + DATA_EDGE / 2, level * vdd)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


# The word check is driven by B sources with tanh edges. Every corner of a
# PWL or pulse source is a breakpoint, after which the step restarts at a
# tenth of its size, and those restarts took a third of the check's time points.
def tanh_stream(times, levels, vdd):
    """B-source expression for a logic stream that takes LEVELS[k] at TIMES[k], each edge a tanh with DATA_EDGE's 10-90 % time."""
    width = 0.8 * DATA_EDGE / (2 * np.arctanh(0.8))
    terms = [f"{levels[0]}"]
    for t, previous, level in zip(times[1:], levels[:-1], levels[1:]):
        if level != previous:
            sign = "+" if level > previous else "-"
            terms.append(f"{sign}0.5*(1+tanh((time-{t:.6g})/{width:.4g}))")
    return f"{vdd:.6g}*(" + "\n+ ".join(terms) + ")"


def divider_clocks(header, netlist, vdd, folder):
    """Levels, 10-90 % edges and edge times of clk_rx's ckd and ckdb at the corner.

    Edge times are returned within one period, counted from a rising edge
    of ckd.
    """
    stop = clk_rx.SETTLE + (DIVIDER_PERIODS + 1) * PERIOD
    names = ["v(ckd)", "v(ckdb)"]
    run(clk_rx.channel_deck(header, netlist, vdd, "long", stop, names, "divider_clocks.txt"),
        folder, "divider_clocks")
    data = read_wrdata(folder / "divider_clocks.txt", names)
    kept = data["time"] >= clk_rx.SETTLE
    shapes = {name[2:-1]: clock_shape(data["time"][kept], data[name][kept], PERIOD) for name in names}
    origin = shapes["ckd"]["rises"][0]
    for shape in shapes.values():
        shape["rise_at"] = phase(shape["rises"] - origin)
        shape["fall_at"] = phase(shape["falls"] - origin)
    return shapes


def phase(spans):
    """Mean of SPANS within one period, taken about the first so that edges near a period boundary do not wrap apart."""
    spans = np.asarray(spans, dtype=float) % PERIOD
    around = (spans - spans[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    return float((spans[0] + np.mean(around)) % PERIOD)


def clock_edges(shape, stop):
    """Rising and falling edges of a measured clock from FIRST_EDGE to STOP, ckd rising at m * PERIOD + EDGE / 2."""
    slots = np.arange(0.0, stop + PERIOD, PERIOD) + EDGE / 2
    rises, falls = slots + shape["rise_at"], slots + shape["fall_at"]
    return (rises[(rises > FIRST_EDGE) & (rises < stop)], falls[(falls > FIRST_EDGE) & (falls < stop)])


def tanh_clock(shape, stop):
    """B-source expression for a measured clock up to STOP, each edge a tanh with its own 10-90 % time."""
    rises, falls = clock_edges(shape, stop)
    terms = ["1" if falls[0] < rises[0] else "0"]
    for times, sign, ten_ninety in ((rises, "+", shape["rise"]), (falls, "-", shape["fall"])):
        width = ten_ninety / (2 * np.arctanh(0.8))
        terms += [f"{sign}0.5*(1+tanh((time-{t:.6g})/{width:.4g}))" for t in times]
    return f"{shape['low']:.6g}+{shape['high'] - shape['low']:.6g}*(" + "\n+ ".join(terms) + ")"


def pulse_clock(shape):
    """Pulse source text for a measured clock, each linear ramp as long as its 10-90 % edge over 0.8."""
    rises, falls = clock_edges(shape, FIRST_EDGE + 2 * PERIOD)
    rise, fall = shape["rise"] / 0.8, shape["fall"] / 0.8
    if falls[0] < rises[0]:
        levels, ramps, first, away = (shape["high"], shape["low"]), (fall, rise), falls[0], rises[0] - falls[0]
    else:
        levels, ramps, first, away = (shape["low"], shape["high"]), (rise, fall), rises[0], falls[0] - rises[0]
    return (f"pulse({levels[0]:.6g} {levels[1]:.6g} {first - ramps[0] / 2:.6g} {ramps[0]:.4g} {ramps[1]:.4g} "
            f"{away - (rise + fall) / 2:.6g} {PERIOD:.6g})")


def deck(header, netlist, vdd, clocks, bits, launches, stop):
    even, odd = bits[0::2], bits[1::2]
    slots = np.arange(even.size)
    # slot m of ckd starts at its rising edge, m * PERIOD + EDGE / 2
    even_times = slots * PERIOD + EDGE / 2 + launches[0::2]
    odd_times = slots * PERIOD + EDGE / 2 + PERIOD / 2 + launches[1::2]
    rxd = " ".join(f"rxd{k}" for k in range(WIDTH))
    loads = "\n".join(f"Cl{k} rxd{k} 0 {LOAD}" for k in range(WIDTH))
    return f"""deser16 bench
{header}
{netlist}
.include {ROOT}/spice/deser16.sp
Vdd vdd 0 {{vdd}}
Vdes vdes 0 {{vdd}}
Bckp ckp 0 v={tanh_clock(clocks["ckd"], stop)}
Bckn ckn 0 v={tanh_clock(clocks["ckdb"], stop)}
Rckp ckp ckd {DIVIDER_OHMS}
Rckn ckn ckdb {DIVIDER_OHMS}
Cwckd ckd 0 {{0.2f*30*cscale*wire_scale}}
Cwckdb ckdb 0 {{0.2f*30*cscale*wire_scale}}
Bs0 s0_s 0 v={tanh_stream(even_times, even, vdd)}
Bs0b s0b_s 0 v={vdd:.6g}-v(s0_s)
Bs1 s1_s 0 v={tanh_stream(odd_times, odd, vdd)}
Bs1b s1b_s 0 v={vdd:.6g}-v(s1_s)
Rs0 s0_s s0 {SOURCE_OHMS}
Rs0b s0b_s s0b {SOURCE_OHMS}
Rs1 s1_s s1 {SOURCE_OHMS}
Rs1b s1b_s s1b {SOURCE_OHMS}
Cws0 s0 0 {{0.2f*10*cscale*wire_scale}}
Cws0b s0b 0 {{0.2f*10*cscale*wire_scale}}
Cws1 s1 0 {{0.2f*10*cscale*wire_scale}}
Cws1b s1b 0 {{0.2f*10*cscale*wire_scale}}
* reset released after the operating point, as ck_en does in the lane
Vrst rst 0 pwl(0 {{vdd}} {RELEASE:.4g} {{vdd}} {RELEASE + RELEASE_EDGE:.4g} 0)
Vrst_n rst_n 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + RELEASE_EDGE:.4g} {{vdd}})
Xdes s0 s0b s1 s1b ckd ckdb rst rst_n {rxd} rclk_word vdes 0 deser16
{loads}
Clrclk rclk_word 0 {{0.2f*50*cscale*wire_scale + 2f}}
{CHECK_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
option numdgt={PRINT_DIGITS}
tran 0.5p {stop:.6g} 0 {CHECK_STEP:.4g}
wrdata deser.txt v(rclk_word) {' '.join(f'v(rxd{k})' for k in range(WIDTH))} i(vdes)
echo {DONE}
.endc
.end
"""


# deser16's clock gate in front of its first divider, read from its netlist
# and held open as the synchroniser leaves it after the start
GATE_NETS = {"sync2": "vdd", "sl2": "0", "vss": "0"}
GATE_WIRES = ("gb_n", "g_p", "div_ck", "div_ckb")


def clock_gate(clocks, vdd):
    """Lines of deser16's divider clock gate (devices Ng*), open, with the local loads on its nets.

    With the gate in, the sweep's operating point failed at ss with doubled
    wire loads by gmin and source stepping alike, and source stepping
    converges from a nodeset of the gate's outputs at the levels that the
    clocks start at.
    """
    rises, falls = clock_edges(clocks["ckd"], FIRST_EDGE + 2 * PERIOD)
    high = falls[0] < rises[0]
    lines = [f".nodeset v(div_ck)={vdd if high else 0:.4g} v(div_ckb)={0 if high else vdd:.4g}"]
    for line in (ROOT / "spice" / "deser16.sp").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("Ng") or (words[0].startswith("C") and words[1] in GATE_WIRES):
            lines.append(" ".join(GATE_NETS.get(word, word) for word in words))
    if sum(line.startswith("Ng") for line in lines) < 8 or sum(line.startswith("C") for line in lines) < 4:
        raise MeasureError("deser16's divider clock gate was not found in its netlist")
    return "\n".join(lines)


def sweep_deck(header, netlist, vdd, clocks, streams, stop):
    """Clock gate, divider and first stage of deser16 with the second stage as its load."""
    sources = []
    for name, (bits, times) in zip(("s0", "s1"), streams):
        sources.append(f"V{name} {name}_s 0 pwl({pwl(times, bits, vdd)})\nR{name} {name}_s {name} {SOURCE_OHMS}\n"
                       f"Cw{name} {name} 0 {{0.2f*10*cscale*wire_scale}}")
    sources = "\n".join(sources)
    wires = "\n".join(f"Cw_{net} {net} 0 {{0.2f*{length}*cscale*wire_scale}}" for net, length in
                       (("c4i", 15), ("c4ib", 15), ("c4q", 15), ("c4qb", 15), ("c2i", 5), ("c2ib", 5),
                        ("c2q", 25), ("c2qb", 25), ("e0", 10), ("e1", 10), ("o0", 10), ("o1", 10),
                        ("e00", 10), ("e01", 10), ("e10", 10), ("e11", 10),
                        ("o00", 10), ("o01", 10), ("o10", 10), ("o11", 10)))
    return f"""deser16 first-stage sweep
{header}
{netlist}
Vdd vdd 0 {{vdd}}
Vckp ckp 0 {pulse_clock(clocks["ckd"])}
Vckn ckn 0 {pulse_clock(clocks["ckdb"])}
Rckp ckp ckd {DIVIDER_OHMS}
Rckn ckn ckdb {DIVIDER_OHMS}
Cwckd ckd 0 {{0.2f*30*cscale*wire_scale}}
Cwckdb ckdb 0 {{0.2f*30*cscale*wire_scale}}
{sources}
* reset held off
{clock_gate(clocks, vdd)}
Xdiv4 div_ck div_ckb vdd c4i c4ib c4q c4qb vdd 0 div2
Xdiv2 c4q c4qb vdd c2i c2ib c2q c2qb vdd 0 div2
Xe1 s0 c4q c4qb 0 vdd e0 e1 vdd 0 des_demux2
Xo1 s1 c4ib c4i 0 vdd o0 o1 vdd 0 des_demux2
Xe20 e0 c2q c2qb 0 vdd e00 e01 vdd 0 des_demux2
Xe21 e1 c2q c2qb 0 vdd e10 e11 vdd 0 des_demux2
Xo20 o0 c2q c2qb 0 vdd o00 o01 vdd 0 des_demux2
Xo21 o1 c2q c2qb 0 vdd o10 o11 vdd 0 des_demux2
{wires}
{SWEEP_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
option numdgt={PRINT_DIGITS}
tran 0.5p {stop:.6g} 0 {MAX_STEP:.4g}
wrdata sweep.txt v(c4q) v(c4ib) v(e0) v(e1) v(o0) v(o1)
echo {DONE}
.endc
.end
"""


def run_tried(deck_text, options, retries, folder, name):
    """Run DECK_TEXT, and on a failed run again with each line of RETRIES in place of OPTIONS."""
    if deck_text.count(options + "\n") != 1:
        raise MeasureError(f"{name}: the deck does not hold its options line once")
    failures = []
    for line in (options, *retries):
        try:
            run(deck_text.replace(options + "\n", line + "\n"), folder, name)
            return line
        except SimulationError as failure:
            failures.append(f"{line}: {failure}")
    raise SimulationError("; ".join(failures))


def sweep(header, netlist, vdd, clocks, folder):
    """Launch window of the first stage for each sampler's stream, from its clock edge."""
    rng = np.random.default_rng(SWEEP_SEED)
    tests = SWEEP.size
    slots = SWEEP_LEAD + 2 * tests + 4
    streams, plans = [], []
    for shift in (0.0, PERIOD / 2):
        launches = rng.permutation(SWEEP)
        safe = rng.integers(0, 2, slots)
        bits = safe.copy()
        offsets = np.full(slots, SAFE_LAUNCH)
        test_slots = SWEEP_LEAD + 1 + 2 * np.arange(tests)
        bits[test_slots] = 1 - bits[test_slots - 1]
        offsets[test_slots] = launches
        times = np.arange(slots) * PERIOD + EDGE / 2 + shift + offsets
        streams.append((bits, times))
        plans.append((bits, test_slots, launches))
    stop = (slots + 2) * PERIOD
    used = run_tried(sweep_deck(header, netlist, vdd, clocks, streams, stop), SWEEP_OPTIONS, SWEEP_RETRIES,
                     folder, "sweep")
    print(f"sweep ran with '{used}'", file=sys.stderr)
    names = ["v(c4q)", "v(c4ib)", "v(e0)", "v(e1)", "v(o0)", "v(o1)"]
    data = read_wrdata(folder / "sweep.txt", names)
    time = data["time"]
    windows = []
    for (bits, test_slots, launches), clock, outputs in zip(
            plans, ("v(c4q)", "v(c4ib)"), (("v(e0)", "v(e1)"), ("v(o0)", "v(o1)"))):
        # each capture is read 150 ps after the rising clock edge that moved the outputs
        reads = crossings(time, data[clock], vdd / 2, "rise") + 150e-12
        reads = reads[(reads > 3 * PERIOD) & (reads < (slots - 1) * PERIOD)]
        words = np.column_stack([sample_bits(time, data[name], reads, vdd / 2) for name in outputs])
        wrong, index = stream_fit(bits, words)
        wrong_at = np.zeros(bits.size, dtype=bool)
        seen = np.zeros(bits.size, dtype=bool)
        wrong_at[index[wrong]] = True
        seen[index] = True
        kept = seen[test_slots] & seen[test_slots - 1]
        if kept.sum() < 0.9 * test_slots.size:
            raise MeasureError(f"only {kept.sum()} of {test_slots.size} test bits were captured")
        windows.append(launch_window(launches[kept], wrong_at[test_slots][kept], wrong_at[test_slots - 1][kept]))
    return windows


def check(header, netlist, vdd, clocks, folder):
    rng = np.random.default_rng(SEED)
    # WORDS rising edges of rclk_word after FIRST_WORD_TIME, whatever the divider's phase
    stop = FIRST_WORD_TIME + WORDS * WORD + 20e-12
    count = int(np.ceil(stop / PERIOD)) * 2 + 4
    bits = rng.integers(0, 2, count)
    launches = rng.choice(LAUNCHES, count)
    used = run_tried(deck(header, netlist, vdd, clocks, bits, launches, stop), CHECK_OPTIONS, CHECK_RETRIES,
                     folder, "deser16")
    print(f"check ran with '{used}'", file=sys.stderr)
    names = ["v(rclk_word)"] + [f"v(rxd{k})" for k in range(WIDTH)]
    data = read_wrdata(folder / "deser.txt", names)
    time = data["time"]
    clock = data["v(rclk_word)"]
    rises = crossings(time, clock, vdd / 2, "rise")
    falls = crossings(time, clock, vdd / 2, "fall")
    captures = rises[(rises > FIRST_WORD_TIME) & (rises < time[-1] - 10e-12)]
    if captures.size < WORDS:
        raise MeasureError(f"rclk_word rose only {captures.size} times after the start-up")
    periods = np.diff(captures)
    if np.max(np.abs(periods - WORD)) > 5e-12:
        raise MeasureError(f"rclk_word period is not {WORD * 1e9:g} ns")
    words = np.column_stack([sample_bits(time, data[f"v(rxd{k})"], captures, vdd / 2) for k in range(WIDTH)])
    errors, _, order = best_mapping(bits, words)
    window = (time > FIRST_WORD_TIME - WORD / 2)
    transitions = np.concatenate([
        np.concatenate([crossings(time[window], data[f"v(rxd{k})"][window], vdd / 2, "rise"),
                        crossings(time[window], data[f"v(rxd{k})"][window], vdd / 2, "fall")])
        for k in range(WIDTH)])
    launch, setup = launch_margins(falls, rises, transitions)
    kept = time[window]
    power = -float(np.trapezoid(data["i(vdes)"][window], kept) / (kept[-1] - kept[0])) * vdd
    return {"errors": errors, "bits": words.size, "order": order,
            "launch": launch, "setup": setup, "power": power}


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n"
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        clocks = divider_clocks(header, netlist, vdd, folder)
        windows = sweep(header, netlist, vdd, clocks, folder)
        result = check(header, netlist, vdd, clocks, folder)
    except (SimulationError, MeasureError) as failure:
        print(f"deser16 bench failed at {corner}: {failure}", file=sys.stderr)
        return 1

    for name, shape in clocks.items():
        print(f"{name}_low_mv = {shape['low'] * 1e3:.4g}")
        print(f"{name}_high_mv = {shape['high'] * 1e3:.4g}")
        print(f"{name}_rise_ps = {shape['rise'] * 1e12:.4g}")
        print(f"{name}_fall_ps = {shape['fall'] * 1e12:.4g}")
    print(f"ckdb_rise_after_ckd_ps = {clocks['ckdb']['rise_at'] * 1e12:.4g}")
    print(f"ckd_fall_after_rise_ps = {clocks['ckd']['fall_at'] * 1e12:.4g}")
    print(f"deser_errors = {result['errors']}")
    print(f"deser_bits = {result['bits']}")
    print(f"launch_ps = {result['launch'] * 1e12:.4g}")
    print(f"setup_ps = {result['setup'] * 1e12:.4g}")
    print(f"power_uw = {result['power'] * 1e6:.4g}")
    for name, (earliest, latest) in zip(("even", "odd"), windows):
        print(f"first_{name}_earliest_ps = {earliest * 1e12:.4g}")
        print(f"first_{name}_latest_ps = {latest * 1e12:.4g}")
    print(f"first_hold_ps = {-max(w[0] for w in windows) * 1e12:.4g}")
    print(f"first_setup_ps = {(min(w[1] for w in windows) - SAMPLER_LATEST) * 1e12:.4g}")
    for k, position in enumerate(result["order"]):
        print(f"rxd{k}_bit = {position}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
