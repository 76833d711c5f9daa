#!/usr/bin/env python3
"""Clock-path delay of clk_rx behind the clock lane's channel, sampler lag included."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.clock import MeasureError, crossings, duty_cycle, flip_time, path_delays  # noqa: E402
from measure.ngspice import DONE, SimulationError, read_wrdata, run  # noqa: E402

PERIOD = 125e-12
UI = PERIOD / 2
EDGE = 15e-12
CYCLES = 12

# Each run starts from the operating point with ck_en low and both clock legs
# at mid-supply, so the AC-coupled input starts at its bias. Its bias still
# moves once the clock runs, which shows as about 0.6 ps of skew after 1 ns
# and 0.2 ps after 1.5 ns (tt), so the delay runs settle for 1.5 ns.
CK_EN_RISE = 20e-12
CLOCK_START = 100e-12

# With a 10 ps edge the lag deck stopped at ff with doubled wire loads on a
# time step too small as ck_en rose, once the divider buffers were in.
CK_EN_EDGE = 30e-12
SETTLE = 1.5e-9

# Trapezoidal integration with a 2 ps step limit reads the path and the
# lags within 0.02 ps of gear with a 1 ps limit (tt) on about half the
# time points.
MAX_STEP = 2e-12

# sampler lag sweep
STEP_AMPLITUDE = 0.075
STEP_RAMP = 20e-12
STEP_HOLD = 55e-12
LAG_SETTLE = 0.25e-9
COARSE = np.arange(8e-12, 52e-12, 4e-12)
FINE_SPAN = 2.5e-12
FINE_STEP = 0.5e-12

# wire loads as placed in lane_rx, um
WIRES = {"rckp": 20, "rckn": 20, "ck": 20, "ckb": 20, "ckd": 30, "ckdb": 30}


def wire_caps(nets):
    return "\n".join(f"Cw_{net} {net} 0 {{0.2f*{WIRES[net]}*cscale*wire_scale}}" for net in nets)


def clock_source(name, plus, minus, periods, vdd):
    """Differential 8 GHz clock from 50 ohm on each side, PLUS minus MINUS rising at k * PERIOD + EDGE / 2.

    Both legs sit at mid-supply until CLOCK_START, so the operating point has no differential input.
    """
    first = int(np.ceil((CLOCK_START + EDGE) / (PERIOD / 2)))
    points = [(0.0, 0.5)]
    level = 0.5
    for k in range(first, first + 2 * periods):
        edge = k * PERIOD / 2 + EDGE / 2
        target = 1.0 if k % 2 == 0 else 0.0
        points += [(edge - EDGE / 2, level), (edge + EDGE / 2, target)]
        level = target
    legs = []
    for sign in (1, -1):
        legs.append(" ".join(f"{t:.6g} {vdd * (0.5 + sign * (v - 0.5)):.5g}" for t, v in points))
    return (f"V{name}p {name}_sp 0 pwl({legs[0]})\n"
            f"V{name}n {name}_sn 0 pwl({legs[1]})\n"
            f"R{name}p {name}_sp {plus} 50\n"
            f"R{name}n {name}_sn {minus} 50\n")


def receiver(inputs, vdd):
    """clk_rx behind its termination, loaded by both samplers and the divider."""
    plus, minus = inputs
    # Newton's method from zero missed the operating point of the self-biased
    # stages in some decks (tt), so their nodes start at mid-supply.
    biased = " ".join(f"v(xrx.{node})={vdd / 2:.4g}" for node in ("ga", "gb", "ya", "yb", "cki", "ckbi", "ckdi", "ckdbi"))
    return f"""
.nodeset {biased}
Vvddc vddc 0 {{vdd}}
Vrx vddrx 0 {{vdd}}
Cpadp {plus} 0 {{150f*cscale}}
Cpadn {minus} 0 {{150f*cscale}}
Xterm {plus} {minus} vddc ct vddc 0 rx_term
Vcken ck_en 0 pwl(0 0 {CK_EN_RISE:.4g} 0 {CK_EN_RISE + CK_EN_EDGE:.4g} {{vdd}})
* the loads are reset while ck_en is low, as in lane_rx
Vrst rst 0 pwl(0 {{vdd}} {CK_EN_RISE:.4g} {{vdd}} {CK_EN_RISE + CK_EN_EDGE:.4g} 0)
Xrx {plus} {minus} ck_en ck ckb ckd ckdb vddrx 0 clk_rx
Xs0 d0p d0n ck 0 0 0 0 0 0 rst q0 qb0 vdd 0 sa_sampler
Xs1 d1p d1n ckb 0 0 0 0 0 0 rst q1 qb1 vdd 0 sa_sampler
Xdiv ckd ckdb ck_en di dib dq dqb vdd 0 div2
Cdiv1 di 0 2f
Cdiv2 dib 0 2f
Cdiv3 dq 0 2f
Cdiv4 dqb 0 2f
{wire_caps(["ck", "ckb", "ckd", "ckdb"])}
"""


def deck_head(header, netlist, vdd):
    return (f"clk_rx bench\n{header}\n{netlist}\n"
            "Vdd vdd 0 {vdd}\n")


def control(stop, names, data_file):
    # With the divider buffers and the reset loads both in, gmin and source
    # stepping from zero failed at tt, and 100 Gohm node shunts let source
    # stepping converge.
    return f"""
.options method=trap rshunt=1e11
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.25p {stop:.6g} 0 {MAX_STEP:.4g}
wrdata {data_file} {' '.join(names)}
echo {DONE}
.endc
.end
"""


def pulse_source(name, pulses, vdd):
    """Differential PWL through 50 ohm, low except for each (rise, fall) pair of ramp midpoints in PULSES.

    Pulses closer than two ramps are merged.
    """
    mid = vdd / 2
    low, high = -STEP_AMPLITUDE / 2, STEP_AMPLITUDE / 2
    merged = []
    for rise, fall in sorted(pulses):
        if merged and rise - merged[-1][1] < 2 * STEP_RAMP:
            merged[-1] = (merged[-1][0], max(fall, merged[-1][1]))
        else:
            merged.append((rise, fall))
    points = [(0.0, low)]
    for rise, fall in merged:
        points += [(rise - STEP_RAMP / 2, low), (rise + STEP_RAMP / 2, high),
                   (fall - STEP_RAMP / 2, high), (fall + STEP_RAMP / 2, low)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("sampler input pulses overlap")
    plus = " ".join(f"{t:.6g} {mid + v / 2:.6g}" for t, v in points)
    minus = " ".join(f"{t:.6g} {mid - v / 2:.6g}" for t, v in points)
    return (f"V{name}p {name}p_s 0 pwl({plus})\nV{name}n {name}n_s 0 pwl({minus})\n"
            f"R{name}p {name}p_s {name}p 50\nR{name}n {name}n_s {name}n 50\n")


def lag_run(header, netlist, vdd, folder, label, offsets, presets=(0, 1)):
    """Sweep a rising data step against each sampler's clock edge.

    OFFSETS holds, for each sampler, the step times after the source edge.
    Each step follows a cycle that leaves the sampler's latch low (preset 0)
    or high (preset 1), once for each entry of PRESETS. A step so close to
    the flip that the sampler cannot decide in time leaves the old level,
    so the two presets bracket the flip and their mean is taken. Returns,
    for each sampler, the flip from its clock edge, the flip from the
    source edge and the width of the bracket (zero with one preset).
    """
    count = max(len(o) for o in offsets)
    first = int(round(LAG_SETTLE / PERIOD))
    slots = 2 * len(presets) * count
    stop = (first + slots + 1) * PERIOD
    source_edges = (first + np.arange(slots)) * PERIOD + EDGE / 2
    deck = deck_head(header, netlist, vdd)
    deck += clock_source("ckin", "rckp", "rckn", first + slots + 8, vdd)
    deck += receiver(("rckp", "rckn"), vdd)
    steps = []
    for which, shift in enumerate((0.0, PERIOD / 2)):
        edges = source_edges + shift
        pulses, measured = [], []
        for k, offset in enumerate(offsets[which]):
            # a preset slot, then the step, for each preset
            placed = []
            for slot, preset in enumerate(presets):
                preset_slot, step_slot = edges[2 * (len(presets) * k + slot): 2 * (len(presets) * k + slot) + 2]
                if preset:
                    pulses.append((preset_slot - 25e-12, preset_slot + 70e-12))
                pulses.append((step_slot + offset, step_slot + offset + STEP_HOLD))
                placed.append(step_slot + offset)
            measured.append(placed)
        deck += pulse_source(f"d{which}", pulses, vdd)
        steps.append(np.array(measured))
    deck += wire_caps(["rckp", "rckn"]) + "\n"
    names = ["v(ck)", "v(ckb)", "v(q0)", "v(qb0)", "v(q1)", "v(qb1)"]
    deck += control(stop, names, f"{label}.txt")
    run(deck, folder, label)
    data = read_wrdata(folder / f"{label}.txt", names)
    time = data["time"]
    found = []
    for which, (clock, q, qb) in enumerate((("v(ck)", "v(q0)", "v(qb0)"), ("v(ckb)", "v(q1)", "v(qb1)"))):
        edges = crossings(time, data[clock], vdd / 2, "rise")
        flips = []
        for column in range(len(presets)):
            from_edge, decisions = [], []
            for step in steps[which][:, column]:
                # the clock edge that this step was placed against
                near = edges[np.argmin(np.abs(edges - (step - 30e-12)))]
                read = near + 0.8 * PERIOD
                if read > time[-1]:
                    raise MeasureError("a decision falls after the end of the run")
                from_edge.append(step - near)
                decisions.append(np.interp(read, time, data[q] - data[qb]) > 0)
            flips.append((flip_time(from_edge, decisions), flip_time(offsets[which], decisions)))
        found.append((float(np.mean([f[0] for f in flips])), float(np.mean([f[1] for f in flips])),
                      flips[-1][0] - flips[0][0]))
    return found


def sampler_lag(header, netlist, vdd, folder):
    """Lag from each sampler's clock edge to its effective sampling instant.

    The coarse sweep only places the fine one, so it tries each step after a low latch only.
    """
    coarse = lag_run(header, netlist, vdd, folder, "lag_coarse", [COARSE, COARSE], presets=(0,))
    fine_span = np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    fine = lag_run(header, netlist, vdd, folder, "lag_fine",
                   [fine_span + coarse[0][1], fine_span + coarse[1][1]])
    return [fine[0][0], fine[1][0]], max(fine[0][2], fine[1][2])


def channel_deck(header, netlist, vdd, mode, stop, names, data_file):
    """clk_rx behind the clock lane's MODE channel, from its operating point to STOP."""
    cycles = int(np.ceil(stop / PERIOD)) + 6
    deck = deck_head(header, netlist, vdd)
    deck += f".include {ROOT}/channel/channel_{mode}.sp\n"
    deck += clock_source("tx", "tckp", "tckn", cycles, vdd)
    deck += "Cpadtp tckp 0 {150f*cscale}\nCpadtn tckn 0 {150f*cscale}\n"
    deck += (f"Xch tckp tckn rckp rckn a1p_in a1n_in a1p_out a1n_out a2p_in a2n_in a2p_out a2n_out channel_{mode}\n")
    # quiet aggressors, each end held at mid-supply through 50 ohm
    deck += "Vmid mid 0 {vdd/2}\n"
    for k, node in enumerate(("a1p_in", "a1n_in", "a1p_out", "a1n_out", "a2p_in", "a2n_in", "a2p_out", "a2n_out")):
        deck += f"Ragg{k} {node} mid 50\n"
    deck += receiver(("rckp", "rckn"), vdd)
    deck += wire_caps(["rckp", "rckn"]) + "\n"
    # samplers see a small fixed input so that they decide every cycle
    deck += f"Vd0p d0p 0 {vdd / 2 + 0.02}\nVd0n d0n 0 {vdd / 2 - 0.02}\nVd1p d1p 0 {vdd / 2 + 0.02}\nVd1n d1n 0 {vdd / 2 - 0.02}\n"
    return deck + control(stop, names, data_file)


def delay_run(header, netlist, vdd, folder, mode, lags):
    """Pad crossing to the sampling instant of each sampler, through the clock lane's channel."""
    stop = SETTLE + (CYCLES + 2) * PERIOD
    names = ["v(rckp)", "v(rckn)", "v(ck)", "v(ckb)", "v(ckd)", "v(ckdb)", "i(vrx)"]
    run(channel_deck(header, netlist, vdd, mode, stop, names, f"delay_{mode}.txt"), folder, f"delay_{mode}")
    data = read_wrdata(folder / f"delay_{mode}.txt", names)
    time = data["time"]
    if time[0] != 0.0:
        raise MeasureError(f"{mode}: the run does not start at the operating point")
    # outputs at the operating point, ck_en low; each must sit at its rail
    parked = {"ck": max(abs(data["v(ck)"][0]), abs(data["v(ckb)"][0])),
              "ckd": abs(data["v(ckd)"][0]),
              "ckdb": abs(vdd - data["v(ckdb)"][0])}
    keep = time >= SETTLE
    time_kept = time[keep]
    pad = data["v(rckp)"][keep] - data["v(rckn)"][keep]
    ck = data["v(ck)"][keep]
    ckb = data["v(ckb)"][keep]
    pad_rises = crossings(time_kept, pad, 0.0, "rise")
    pad_falls = crossings(time_kept, pad, 0.0, "fall")
    path0 = path_delays(pad_rises, crossings(time_kept, ck, vdd / 2, "rise"), PERIOD * 0.9)
    path1 = path_delays(pad_falls, crossings(time_kept, ckb, vdd / 2, "rise"), PERIOD * 0.9)
    if path0.size < CYCLES - 2 or path1.size < CYCLES - 2:
        raise MeasureError(f"{mode}: only {path0.size} and {path1.size} clock edges were paired")
    # divider clock against the sampler clock of the same polarity, nearest edges
    divider_lag = []
    for sampler, divider in (("v(ck)", "v(ckd)"), ("v(ckb)", "v(ckdb)")):
        sampler_rises = crossings(time_kept, data[sampler][keep], vdd / 2, "rise")
        divider_rises = crossings(time_kept, data[divider][keep], vdd / 2, "rise")
        if sampler_rises.size < CYCLES - 2 or divider_rises.size < CYCLES - 2:
            raise MeasureError(f"{mode}: {divider} or {sampler} stopped toggling")
        nearest = divider_rises[np.argmin(np.abs(divider_rises[None, :] - sampler_rises[:, None]), axis=1)]
        # A sampler edge after the last divider edge would pair with the one a period back.
        paired = np.abs(nearest - sampler_rises) < PERIOD / 2
        if paired.sum() < CYCLES - 2:
            raise MeasureError(f"{mode}: only {paired.sum()} edges of {divider} pair with {sampler}")
        divider_lag.append(float(np.mean(nearest[paired] - sampler_rises[paired])))
    delay0 = float(np.mean(path0)) + lags[0]
    delay1 = float(np.mean(path1)) + lags[1]
    swing = float(np.max(pad) - np.min(pad))
    supply = -float(np.trapezoid(data["i(vrx)"][keep], time_kept) / (time_kept[-1] - time_kept[0])) * vdd
    return {
        "delay": 0.5 * (delay0 + delay1),
        "skew": delay1 - delay0,
        "duty": duty_cycle(time_kept, ck, vdd / 2),
        "swing": swing,
        "power": supply,
        "jitter": float(max(np.ptp(path0), np.ptp(path1))),
        "parked": parked,
        "divider_lag": min(divider_lag),
    }


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n"
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        lags, bracket = sampler_lag(header, netlist, vdd, folder)
        long = delay_run(header, netlist, vdd, folder, "long", lags)
        short = delay_run(header, netlist, vdd, folder, "short", lags)
    except (SimulationError, MeasureError) as error:
        print(f"clk_rx bench failed at {corner}: {error}", file=sys.stderr)
        return 1

    figures = {
        "lag0_ps": lags[0] * 1e12,
        "lag1_ps": lags[1] * 1e12,
        "lag_bracket_ps": bracket * 1e12,
        "delay_long_ps": long["delay"] * 1e12,
        "delay_short_ps": short["delay"] * 1e12,
        "delay_ui": long["delay"] / UI,
        "delay_short_ui": short["delay"] / UI,
        "mode_shift_ps": (short["delay"] - long["delay"]) * 1e12,
        "skew_long_ps": long["skew"] * 1e12,
        "skew_short_ps": short["skew"] * 1e12,
        "duty_pct": long["duty"] * 100,
        "duty_short_pct": short["duty"] * 100,
        "edge_spread_ps": max(long["jitter"], short["jitter"]) * 1e12,
        "swing_long_mvppd": long["swing"] * 1e3,
        "swing_short_mvppd": short["swing"] * 1e3,
        "power_uw": long["power"] * 1e6,
        "ckd_lag_ps": min(long["divider_lag"], short["divider_lag"]) * 1e12,
        "park_ck_mv": max(long["parked"]["ck"], short["parked"]["ck"]) * 1e3,
        "park_ckd_mv": max(long["parked"]["ckd"], short["parked"]["ckd"]) * 1e3,
        "park_ckdb_mv": max(long["parked"]["ckdb"], short["parked"]["ckdb"]) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
