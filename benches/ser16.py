#!/usr/bin/env python3
"""ser16 testbench, run by signoff at one corner."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice, timing  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
WORD = 16 * UI
CK_EDGE = 12e-12
CK_DELAY = 100e-12
CK_SOURCE_OHM = 50
TXD_EDGE = 20e-12
TXD_SOURCE_OHM = 500
# logic clock insertion plus clock-to-q, from clk_word at the ser16 pin
LAUNCH = 60e-12
WORDS = 8
DIV_PERIODS = 48
# tried from the top down, so a divider that keeps up costs one run
DIV_SCAN = [16e9, 14e9, 12e9, 10e9]
SEED = 0x7F
SETTLE = 0.3e-9
# The run ends 6 UI before the last word has left, which still compares 122
# bits of the main stream and 121 of the de-emphasis stream at ff.
LATENCY = 2.3e-9 - 6 * UI
# clk_word first rises between 0.47 and 0.54 ns from the start states below
PHASE_STOP = 0.65e-9
# With the 12 and 14-fin ser_mux4 windows a 2.5 ps limit stopped the first
# pass at ff on ck0 (time step too small at 0.51 ns), and 2 ps runs.
STEP_MAX = 2e-12

# column buffer fins (pmos, nmos) of the main and de-emphasis inputs
BUFFERS = {"y": ((28, 24), (136, 112)), "yb": ((28, 24), (136, 112)),
           "ym": ((4, 3), (16, 14)), "ymb": ((4, 3), (16, 14))}

# The transmit dividers hold their reset off, so the bench starts them
# here. At time zero ck1 is low (xdiv4 master open) and c2i is high (xdiv2
# slave open).
START = {
    "x1.xdiv4": {"sx": 0, "sxb": 1, "mx": 1, "mxb": 0},
    "x1.xdiv2": {"sx": 0, "sxb": 1, "mx": 0, "mxb": 1},
}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"ser16 bench: {', '.join(missing)} not set")
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[n]).is_file():
            raise SystemExit(f"ser16 bench: {env[n]} missing")
    return env


def deck(env, vdd, txd_sources, tstop, vectors, output):
    lines = ["* ser16 bench, PRBS7 words at 1 GHz",
             Path(env["SIGNOFF_HEADER"]).read_text().rstrip(),
             Path(env["SIGNOFF_NETLIST"]).read_text().rstrip(),
             (ROOT / "spice" / "ser16.sp").read_text().rstrip(),
             "",
             "vsup vdd 0 {vdd}",
             "vgnd vss 0 0"]

    # four 4 GHz phases behind 50 ohm
    width = PERIOD / 2 - CK_EDGE
    for k in range(4):
        delay = CK_DELAY + k * UI
        lines.append(f"vck{k} ck{k}_src 0 pulse(0 {vdd} {delay:.4e} {CK_EDGE:.3e} {CK_EDGE:.3e} "
                     f"{width:.4e} {PERIOD:.4e})")
        lines.append(f"rck{k} ck{k}_src ck{k} {CK_SOURCE_OHM}")

    for k in range(16):
        lines.append(f"vtxd{k} txd{k}_src 0 pwl({txd_sources[k]})")
        lines.append(f"rtxd{k} txd{k}_src txd{k} {TXD_SOURCE_OHM}")

    txd = " ".join(f"txd{k}" for k in range(16))
    lines.append(f"x1 {txd} ck0 ck1 ck2 ck3 clk_word y yb ym ymb vdd vss ser16")

    # loads: the driver's column buffers as sst_driver has them, 30 um away,
    # and the logic clock pin
    for net, (first, second) in BUFFERS.items():
        lines.append(f"cw_{net} {net} vss {{0.2f*30*cscale*wire_scale}}")
        lines.append(f"nload_{net}_1p {net}_i {net} vdd vdd pmos_lvt l=20n nfin={first[0]}")
        lines.append(f"nload_{net}_1n {net}_i {net} vss vss nmos_lvt l=20n nfin={first[1]}")
        lines.append(f"nload_{net}_2p {net}_c {net}_i vdd vdd pmos_lvt l=20n nfin={second[0]}")
        lines.append(f"nload_{net}_2n {net}_c {net}_i vss vss nmos_lvt l=20n nfin={second[1]}")
    lines.append("cload_clk_word clk_word vss {5f*cscale + 0.2f*50*cscale*wire_scale}")

    ic = " ".join(f"v({inst}.{net})={level * vdd:.4f}"
                  for inst, nets in START.items() for net, level in nets.items())
    # The operating point needs source stepping here and costs more than the
    # first nanosecond, so the run starts from zero with the dividers set.
    lines += [f".ic {ic}",
              ".options klu",
              f".tran 1p {tstop:.4e} 0 {STEP_MAX:.1e} uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {output} {' '.join(vectors)}",
              "echo LANE_RUN_COMPLETE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def held_low(tstop):
    return f"0 0 {tstop:.4e} 0"


def word_edges(t, clk, vdd, after):
    edges = timing.crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size < 1:
        raise RuntimeError("clk_word does not rise")
    spacing = np.diff(edges)
    if spacing.size and np.max(np.abs(spacing - WORD)) > 1e-12:
        raise RuntimeError(f"clk_word period {spacing.min():.4e} to {spacing.max():.4e} s, not 1 ns")
    return edges


def txd_waveforms(bits, launches, vdd, tstop):
    """PWL text for each txd bit, changing LAUNCH after each clk_word edge."""
    words = bits.reshape(-1, 16)
    sources = []
    for k in range(16):
        points = [(0.0, 0.0)]
        level = 0
        for n, edge in enumerate(launches):
            new = int(words[n, k])
            if new != level:
                start = edge + LAUNCH
                points.append((start, level * vdd))
                points.append((start + TXD_EDGE, new * vdd))
                level = new
        points.append((tstop, level * vdd))
        sources.append(" ".join(f"{a:.5e} {b:.4f}" for a, b in points))
    return sources


def stream(t, vp, vn, windows, delay):
    times = np.array([a for a, b in windows]) + delay + UI / 2
    keep = times < t[-1]
    return timing.sample_bits(t, vp - vn, times[keep]), times[keep]


def mux_windows(t, waves, order, vdd, start, stop):
    """Windows of one ser_mux4 whose pins ck0..ck3 carry the bench phases in ORDER."""
    windows = {}
    for k in range(4):
        a = waves[f"v(ck{order[k]})"]
        b = waves[f"v(ck{order[(k + 1) % 4]})"]
        windows[k] = [(s, e) for s, e in timing.high_intervals(t, [a, b], vdd / 2)
                      if s >= start and e <= stop]
        if len(windows[k]) < 8:
            raise RuntimeError(f"too few windows for input {k}")
    return windows


def clock_to_output(t, vp, vn, windows, retimed, vdd):
    """Delay from window start to the output crossing, told apart modulo one UI
    by checking the decoded bits against the retimed inputs."""
    starts = np.sort([a for k in range(4) for a, b in windows[k]])
    cross = timing.crossings(t, vp - vn, 0.0)
    cross = cross[(cross > starts[0]) & (cross < starts[-1])]
    if cross.size < 10:
        raise RuntimeError("the output hardly toggles")
    index = np.searchsorted(starts, cross) - 1
    offset = cross - starts[index]
    base = float(np.median(offset))
    best = None
    for shift in (0, 1, 2):
        delay = base + shift * UI
        mismatches, count = 0, 0
        for k in range(4):
            mids = np.array([(a + b) / 2 for a, b in windows[k]])
            seen, times = stream(t, vp, vn, windows[k], delay)
            expect = timing.sample_bits(t, retimed[k] - vdd / 2, mids[:seen.size])
            mismatches += int(np.sum(seen != expect))
            count += seen.size
        if best is None or mismatches < best[0]:
            best = (mismatches, delay, count)
    mismatches, delay, count = best
    # each crossing against the window start that lies one delay before it
    index = np.searchsorted(starts, cross - delay + UI / 2) - 1
    keep = index >= 0
    delays = cross[keep] - starts[index[keep]]
    return delay, delays, mismatches, count


def moves(t, v, vdd):
    return timing.transitions(t, v, 0.1 * vdd, 0.9 * vdd)


def margins(t, waves, windows, prefix, mux, vdd, figures):
    worst = np.inf
    bump = 0.0
    for k in range(4):
        busy = []
        for net in (f"v(x1.{mux}.r{k})", f"v(x1.{mux}.rb{k})"):
            busy += moves(t, waves[net], vdd)
            for a, b in windows[k]:
                inside = waves[net][(t >= a) & (t <= b)]
                if inside.size:
                    level = vdd if np.median(inside) > vdd / 2 else 0.0
                    bump = max(bump, float(np.max(np.abs(inside - level))))
        before, after = timing.window_margins(busy, windows[k])
        figures[f"{prefix}{k}_before_ps"] = before * 1e12
        figures[f"{prefix}{k}_after_ps"] = after * 1e12
        figures[f"{prefix}{k}_ps"] = min(before, after) * 1e12
        worst = min(worst, before, after)
    figures[f"{prefix}_bump_mv"] = bump * 1e3
    return worst


def slack(t, data, clock, vdd, start, stop):
    """Setup and hold slack of DATA nets at the rising edges of CLOCK, both
    taken at half swing as flip-flop setup and hold are."""
    edges = timing.crossings(t, clock, vdd / 2, "rise")
    edges = [(e, e) for e in edges if start < e < stop]
    changes = [(c, c) for v in data for c in timing.crossings(t, v, vdd / 2)]
    return timing.window_margins(changes, edges)


def input_capacitance(t, current, starts, span, vdd):
    values = []
    for s in starts:
        if s > t[0] and s + span < t[-1]:
            values.append(-timing.charge(t, current, s, s + span) / vdd)
    if not values:
        raise RuntimeError("no edge to measure input capacitance on")
    return np.array(values)


def divider_deck(env, vdd, frequency, output):
    period = 1 / frequency
    edge = 10e-12
    width = period / 2 - edge
    stop = DIV_PERIODS * period
    ic = f"v(x1.sx)=0 v(x1.sxb)={vdd:.4f} v(x1.mx)={vdd:.4f} v(x1.mxb)=0"
    lines = [f"* div2 alone at {frequency / 1e9:g} GHz",
             Path(env["SIGNOFF_HEADER"]).read_text().rstrip(),
             Path(env["SIGNOFF_NETLIST"]).read_text().rstrip(),
             "",
             "vsup vdd 0 {vdd}",
             "vgnd vss 0 0",
             f"vck ck_src 0 pulse(0 {vdd} {period:.4e} {edge:.3e} {edge:.3e} {width:.4e} {period:.4e})",
             f"vckb ckb_src 0 pulse({vdd} 0 {period:.4e} {edge:.3e} {edge:.3e} {width:.4e} {period:.4e})",
             "rck ck_src ck 50",
             "rckb ckb_src ckb 50",
             "x1 ck ckb vdd i ib q qb vdd vss div2"]
    for net in ("i", "ib", "q", "qb"):
        lines.append(f"cload_{net} {net} vss {{5f*cscale + 0.2f*20*cscale*wire_scale}}")
    lines += [f".ic {ic}",
              f".tran 0.5p {stop:.4e} 0 1p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {output} v(ck) v(i) v(q)",
              "echo LANE_RUN_COMPLETE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def divider_check(env, vdd, folder, frequency):
    """Errors of div2 at one input frequency, and the lag of q behind i."""
    name = f"div2_{frequency / 1e9:g}g"
    ngspice.run(divider_deck(env, vdd, frequency, f"{name}.txt"), folder, name)
    waves = ngspice.read_wrdata(folder / f"{name}.txt", ["time", "v(ck)", "v(i)", "v(q)"])
    t = waves["time"]
    period = 1 / frequency
    start = 8 * period
    clock = timing.crossings(t, waves["v(ck)"], vdd / 2, "rise")
    clock = clock[clock > start]
    errors = 0
    rises = {}
    for net in ("i", "q"):
        v = waves[f"v({net})"]
        middle = timing.crossings(t, v, vdd / 2)
        full = timing.transitions(t, v, 0.1 * vdd, 0.9 * vdd)
        errors += abs(len(middle) - len(full))
        edges = timing.crossings(t, v, vdd / 2, "rise")
        edges = edges[edges > start]
        # one output period for every two input periods
        expected = (t[-1] - start) / (2 * period)
        errors += int(abs(edges.size - expected) > 1)
        if edges.size > 1:
            errors += int(np.sum(np.abs(np.diff(edges) - 2 * period) > 0.02 * period))
        rises[net] = edges
    if clock.size < 4 or rises["i"].size < 2 or rises["q"].size < 2:
        return errors + 1, np.nan
    lag = [q - rises["i"][rises["i"] < q].max() for q in rises["q"] if np.any(rises["i"] < q)]
    return errors, float(np.mean(lag))


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    figures = {}

    # pass 1: find the clk_word edges with txd held low
    t1 = PHASE_STOP
    text = deck(env, vdd, [held_low(t1)] * 16, t1, ["v(clk_word)"], "phase.txt")
    ngspice.run(text, folder, "phase")
    waves = ngspice.read_wrdata(folder / "phase.txt", ["time", "v(clk_word)"])
    edges = word_edges(waves["time"], waves["v(clk_word)"], vdd, SETTLE)
    launches = edges[0] + WORD * np.arange(WORDS)

    # pass 2: PRBS7 words launched from those edges
    bits = timing.prbs7(16 * WORDS, SEED)
    tstop = launches[-1] + WORD + LATENCY
    sources = txd_waveforms(bits, launches, vdd, tstop)
    probes = ["v(y)", "v(yb)", "v(ym)", "v(ymb)", "v(clk_word)", "i(vsup)"]
    probes += [f"v(ck{k})" for k in range(4)] + [f"i(vck{k})" for k in range(4)]
    probes += [f"v(txd{k})" for k in range(16)] + [f"i(vtxd{k})" for k in range(16)]
    for mux in ("xmain", "xdm"):
        probes += [f"v(x1.{mux}.r{k})" for k in range(4)] + [f"v(x1.{mux}.rb{k})" for k in range(4)]
    probes += [f"v(x1.{net}{k})" for net in ("sa", "sb", "s") for k in range(4)]
    probes += ["v(x1.c1q)", "v(x1.c2i)", "v(x1.c2q)"]
    text = deck(env, vdd, sources, tstop, probes, "ser16.txt")
    ngspice.run(text, folder, "ser16")
    waves = ngspice.read_wrdata(folder / "ser16.txt", ["time"] + probes)
    analyse(waves, launches, bits, vdd, tstop, figures)

    # div2 alone, up to the 8 GHz forwarded clock and beyond
    errors, lag = divider_check(env, vdd, folder, 8e9)
    figures["div2_8g_errors"] = errors
    figures["div2_8g_q_lag_ps"] = lag * 1e12
    fmax = 8e9 if figures["div2_8g_errors"] == 0 else 0.0
    for frequency in DIV_SCAN if fmax else []:
        errors, _ = divider_check(env, vdd, folder, frequency)
        if not errors:
            fmax = frequency
            break
    figures["div2_fmax_ghz"] = fmax / 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def analyse(waves, launches, bits, vdd, tstop, figures):
    t = waves["time"]

    # the launches must still sit on clk_word
    seen = word_edges(t, waves["v(clk_word)"], vdd, SETTLE)
    for edge in launches:
        if np.min(np.abs(seen - edge)) > 1e-12:
            raise RuntimeError("clk_word moved between the two passes")

    # windows of both muxes
    start, stop = launches[0] + WORD, tstop - 0.3e-9
    main_windows = mux_windows(t, waves, [0, 1, 2, 3], vdd, start, stop)
    dm_windows = mux_windows(t, waves, [1, 2, 3, 0], vdd, start, stop)

    # main stream against the words sent
    # The streams reach both ser_mux4 inverted, so rb carries the true bit.
    retimed = {k: waves[f"v(x1.xmain.rb{k})"] for k in range(4)}
    delay, delays, mux_errors, _ = clock_to_output(t, waves["v(y)"], waves["v(yb)"],
                                                   main_windows, retimed, vdd)
    ordered = sorted(w for k in range(4) for w in main_windows[k])
    received, times = stream(t, waves["v(y)"], waves["v(yb)"], ordered, delay)
    errors, count, latency = timing.align(received, bits, 64)
    figures["errors"] = errors
    figures["bits"] = count
    figures["mux_errors"] = mux_errors
    figures["latency_ns"] = (times[latency] - launches[0]) * 1e9
    figures["clk_to_out_ps"] = float(np.mean(delays)) * 1e12
    figures["clk_to_out_max_ps"] = float(np.max(delays)) * 1e12
    figures["clk_to_out_min_ps"] = float(np.min(delays)) * 1e12

    # de-emphasis stream, one UI behind the main one
    retimed = {k: waves[f"v(x1.xdm.rb{k})"] for k in range(4)}
    dm_delay, _, dm_mux_errors, _ = clock_to_output(t, waves["v(ym)"], waves["v(ymb)"],
                                                    dm_windows, retimed, vdd)
    ordered = sorted(w for k in range(4) for w in dm_windows[k])
    received, dm_times = stream(t, waves["v(ym)"], waves["v(ymb)"], ordered, dm_delay)
    dm_errors, dm_count, dm_latency = timing.align(received, bits, 64)
    figures["dm_errors"] = dm_errors + dm_mux_errors
    figures["dm_bits"] = dm_count
    figures["dm_delay_ui"] = (dm_times[dm_latency] - times[latency]) / UI

    # window margins of every retimed input
    worst = margins(t, waves, main_windows, "margin", "xmain", vdd, figures)
    worst = min(worst, margins(t, waves, dm_windows, "margin_dm", "xdm", vdd, figures))
    figures["window_margin_ui"] = worst / UI

    # setup and hold slack at every capture, as run
    txd = [waves[f"v(txd{k})"] for k in range(16)]
    setup, hold = slack(t, txd, waves["v(x1.c1q)"], vdd, start, stop)
    figures["txd_setup_slack_ps"], figures["txd_hold_slack_ps"] = setup * 1e12, hold * 1e12
    setup, hold = np.inf, np.inf
    for k, clock in enumerate(("v(x1.c2i)", "v(x1.c2i)", "v(x1.c2q)", "v(x1.c2q)")):
        pair = [waves[f"v(x1.sa{k})"], waves[f"v(x1.sb{k})"]]
        a, b = slack(t, pair, waves[clock], vdd, start, stop)
        setup, hold = min(setup, a), min(hold, b)
    figures["mid_setup_slack_ps"], figures["mid_hold_slack_ps"] = setup * 1e12, hold * 1e12
    setup, hold = np.inf, np.inf
    for k in range(4):
        for phase in ((k + 3) % 4, k):
            a, b = slack(t, [waves[f"v(x1.s{k})"]], waves[f"v(ck{phase})"], vdd, start, stop)
            setup, hold = min(setup, a), min(hold, b)
    figures["stream_setup_slack_ps"], figures["stream_hold_slack_ps"] = setup * 1e12, hold * 1e12

    # output edges into the stated load
    rises, falls = [], []
    for net in ("y", "yb", "ym", "ymb"):
        keep = (t > start) & (t < stop)
        r, f = timing.edge_times(t[keep], waves[f"v({net})"][keep], 0.2 * vdd, 0.8 * vdd)
        rises += list(r)
        falls += list(f)
    if not rises or not falls:
        raise RuntimeError("no output edge")
    figures["edge_ps"] = max(max(rises), max(falls)) * 1e12
    figures["edge_rise_ps"] = float(np.mean(rises)) * 1e12
    figures["edge_fall_ps"] = float(np.mean(falls)) * 1e12

    # supply power over whole words
    energy = -timing.charge(t, waves["i(vsup)"], start, start + 8 * WORD) * vdd
    figures["power_uw"] = energy / (8 * WORD) * 1e6
    figures["energy_pj_bit"] = energy / (8 * 16) * 1e12

    # input capacitance of the phases and of txd
    for k in range(4):
        rise = CK_DELAY + k * UI + PERIOD * np.arange(int(start / PERIOD), int(stop / PERIOD))
        cin = input_capacitance(t, waves[f"i(vck{k})"], rise, 60e-12, vdd)
        figures[f"cin_ck{k}_ff"] = float(np.mean(cin)) * 1e15
    cin = []
    for k in range(16):
        starts = timing.crossings(t, waves[f"v(txd{k})"], 0.02 * vdd, "rise") - 5e-12
        cin += list(input_capacitance(t, waves[f"i(vtxd{k})"], starts, 150e-12, vdd))
    figures["cin_txd_ff"] = float(np.mean(cin)) * 1e15
    figures["cin_txd_max_ff"] = float(np.max(cin)) * 1e15

    # where the 16:8 cells capture, against clk_word
    capture = timing.crossings(t, waves["v(x1.c1q)"], vdd / 2, "rise")
    capture = capture[capture > launches[0]]
    figures["clkword_to_capture_ps"] = float(np.min(capture[0] - launches[launches < capture[0]])) * 1e12


if __name__ == "__main__":
    main()
