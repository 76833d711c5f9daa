#!/usr/bin/env python3
"""Whole lane on transistors: PRBS7 over the long or the short channel at one corner."""

import argparse
import ast
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import driver  # noqa: E402
from measure import decision, energy, eye, launch, mismatch, ngspice, prbs  # noqa: E402
from measure.clock import MeasureError  # noqa: E402
from measure import idle as measure_idle  # noqa: E402

UI = 62.5e-12
WORD = 16 * UI
BIT_RATE = 16e9
EDGE = 12e-12
R_SOURCE = 50.0
TXD_EDGE = 15e-12
R_TXD = 500.0
R_STATIC = 1e3

# The run starts from the operating point with ck_en low, so the receive
# clock path is parked. ck_en rises after the clock lane has run for the
# lead-in, and received bits count once the receiver has settled and its
# pipeline has flushed the words sampled before that.
LEAD_IN = 1e-9
SETTLE = 2e-9
T_SETTLE = LEAD_IN + SETTLE
RX_PIPELINE = 2e-9
T_COMPARE = T_SETTLE + RX_PIPELINE
COMPARED_WORDS = 16
TSTOP = T_COMPARE + COMPARED_WORDS * WORD + 50e-12

# The operating point starts its search from the state that the deck
# reaches from zero in SETTLE_RUN with every source held at its level at
# t = 0, so each latch and divider sits in a definite logic state. The last
# SETTLE_KEPT of that run is written out.
SETTLE_RUN = 1e-9
SETTLE_KEPT = 20e-12
OP_ITERATIONS = 1000

# Ways to the operating point from that guess, tried in turn, each with its
# node shunt: gmin stepping down from 10 nS in four decades, then Newton's
# method alone. With the data driver off (bench r1) both failed at ss, and
# 10 Gohm shunts let Newton's method converge there. Source stepping starts
# from zero and loses the guess, and ngspice's own transient fallback
# (optran) ends in no DC solution, so it is cut to 1 ps and its result
# rejected.
# With the receive die's reset, gmin stepping with 100 Gohm node shunts finds
# the R1 deck's operating point at ss in 2.5 s, where 1 Tohm fails after 166 s.
OP_METHODS = {
    "gmin stepping, 100 Gohm shunts": (1e11, "optran 1 4 0 1e-13 1e-12 0"),
    "gmin stepping": (1e12, "optran 1 4 0 1e-13 1e-12 0"),
    "newton": (1e12, "optran 0 0 0 1e-13 1e-12 0"),
    "newton, 10 Gohm shunts": (1e10, "optran 0 0 0 1e-13 1e-12 0"),
    "gmin stepping, 10 Gohm shunts": (1e10, "optran 1 4 0 1e-13 1e-12 0"),
    "gmin stepping, 1 Gohm shunts": (1e9, "optran 1 4 0 1e-13 1e-12 0"),
}
# The last entry found R1's operating point at ff, as drawn and with doubled
# wire loads, where every other failed once clk_rx's sampler-clock stages were
# made strong. Its 0.7 nA a node stays in the run.
# The run itself repeats the search that succeeded, from the same guess,
# which converges to the same point. Started from the printed solution
# instead, both methods failed on the R1 deck at ss.

# A 3 ps limit moved the eye by 1.2 mV and 0.008 UI at tt.
STEP_LIMIT = 2e-12

# In short mode the open receiver holds one sampler input near a rail, which
# lifts the sampler's tail to about 0.68 V during reset, and at ff each 3 ps
# edge of ck or ckb then drops it at 0.2 V/ps. Under the 2 ps limit a step
# across such an edge left a point from which every shorter step failed too
# ("timestep too small" at 1.127 ns in the clk_word run at ff). A 1.5 ps limit
# stopped the same way at the next sampler edge, and gear at 2 ps got past
# both but stopped at 2.069 ns in the lane run. The 1 ps limit doubles the
# lane's time points, so it is kept to the fast corner, where the edges are.
SHORT_STEP_LIMIT = 1e-12
SHORT_STEP_CORNERS = ("ff",)


def step_limit(mode, corner):
    return SHORT_STEP_LIMIT if mode == "short" and corner in SHORT_STEP_CORNERS else STEP_LIMIT

# ck0 first rises through half swing here, and the others follow at one UI steps.
T_CK0 = 106e-12

# The logic launches txd this long after clk_word rises at the ser16 pin
# (clock insertion and clock-to-q).
TXD_LAUNCH = 60e-12

# bounds on the delay from a word leaving the logic to its return on rxd
MIN_PIPELINE = 3e-9
MAX_PIPELINE = 5e-9

# settling limits over the compared window
MAX_ENERGY_SPREAD = 0.02
MAX_TAP_DRIFT = 1e-3
PRBS7_PERIOD = 127 * UI

# 7-bit codes (the 15 de-emphasis units come on top) that the driver bench
# holds at 50 ohm
DRIVER_CODES = driver.NOMINAL_CODES

# units of the 15 on the inverted previous bit: the group of 4
DEEMPH = 0b0100

# The two samplers carry the device offsets that the model bench
# characterised, drawn from the seeds that it returns.
SAMPLERS = ("xlane.xrx.xs0", "xlane.xrx.xs1")

LEAVES = ["ser_mux2", "ser_mux4", "div2", "sst_slice", "rx_term", "clk_rx",
          "sa_sampler", "des_demux2"]
PARENTS = ["ser16", "sst_driver", "deser16"]
LANE_FILES = ["lane_tx", "lane_rx", "lane"]
STANDINS = ["ser16", "ser_mux4", "sst_driver", "rx_term", "clk_rx", "sa_sampler",
            "deser16"]

# Serial position p of a received word is rxd bit DESER_ORDER[p], up to the
# rotation that the bit slip finds.
DESER_ORDER = {
    "transistor": list(range(16)),
    "standin": list(range(16)),
}

# Each die has its own supplies, tied to separate sources of one voltage. The
# energy figure counts the clock lane's supplies at WEIGHTS, one eighth, because
# one clock lane serves eight data lanes.
SUPPLIES = ["vdd_tx", "vddc_tx", "vdd_rx", "vddc_rx"]
WEIGHTS = {"vdd_tx": 1.0, "vddc_tx": 1.0 / 8, "vdd_rx": 1.0, "vddc_rx": 1.0 / 8}

# blocks of the energy split and the supplies or bench sources that feed them
# (clk_rx sits on the receive die's vdd with the samplers and deser16)
BLOCKS = {
    "ser_driver": ["vdd_tx"],
    "rx_data": ["vdd_rx"],
    "clock_tx": ["vddc_tx"],
    "clock_rx": ["vddc_rx"],
    "inputs": ["static"] + [f"ck{k}" for k in range(4)] + [f"txd{k}" for k in range(16)],
}

# Short mode leaves the data termination off and the aggressors' far ends
# open. With term_en low the data centre tap is cut off from the pads and
# creeps through its 20 kohm divider (a 6 ns time constant) and the leakage of
# the off legs, so short mode judges the pads' own common mode in its place.
MODES = {
    "long": {"channel": "channel_long", "term_en": 1, "aggressor_termination": True,
             "settled": ["ctd", "ctc", "pads"]},
    "short": {"channel": "channel_short", "term_en": 0, "aggressor_termination": False,
              "settled": ["ctc", "pads"]},
}

TAPS = ["v(xlane.xrx.ctd)", "v(xlane.xrx.ctc)"]
SAVES = ["v(rxp)", "v(rxn)", "v(rckp)", "v(rckn)", "v(txp)", "v(txn)", "v(rclk_word)",
         "v(clk_word)", "v(ck_en)", "i(vhi)"] + [f"i({name})" for name in SUPPLIES] + TAPS
SAVES += [f"v(rxd{k})" for k in range(16)]
SAVES += [f"v(ck{k})" for k in range(4)] + [f"v(cks{k})" for k in range(4)]
SAVES += [f"v(txd{k})" for k in range(16)] + [f"v(txs{k})" for k in range(16)]
SAVES += ["v(xlane.xrx.ck)", "v(xlane.xrx.ckb)", "v(xlane.xrx.s0)", "v(xlane.xrx.s1)",
          "v(xlane.xtx.d)", "v(xlane.xtx.cd)"]

# each sampler's clock and output, in the order of decision.decision_figures
SAMPLER_NODES = (("v(xlane.xrx.ck)", "v(xlane.xrx.s0)"), ("v(xlane.xrx.ckb)", "v(xlane.xrx.s1)"))
# The sampler's own target is 20 mV latched within 50 ps at ss, so the data
# window counts an offset as open where the input is that far beyond zero.
WINDOW_THRESHOLD = 0.020

# aggressor patterns: order and feedback taps of each LFSR
AGGRESSORS = {"a1": (9, 5), "a2": (11, 9), "a3": (10, 7), "a4": (15, 14)}

XSPICE_MODELS = {"sw", "csw", "adc_bridge", "dac_bridge", "d_dff", "d_jkff", "d_inverter",
                 "d_and", "d_or", "d_nand", "d_nor", "d_xor", "d_buffer", "d_latch",
                 "d_srff", "d_tff", "d_source", "d_osc", "d_cosim", "filesource",
                 "gain", "summer", "mult", "divide", "limit", "pwl", "int", "d_dt",
                 "s_xfer", "slew", "hyst", "d_state", "d_process"}


class BenchError(RuntimeError):
    pass


# stimulus

def lfsr(order, tap, count, seed=1):
    """COUNT bits of the maximal LFSR x^ORDER + x^TAP + 1 from a nonzero SEED."""
    if not 0 < tap < order:
        raise ValueError(f"lfsr: tap {tap} must lie between 0 and {order}")
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise ValueError("lfsr: the seed must be nonzero")
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits[n] = bit
    return bits


def nrz_points(levels, t_first, period, edge=EDGE):
    """Corner points of LEVELS (0 or 1), level k from T_FIRST + k * PERIOD, as (time, level)."""
    levels = np.asarray(levels)
    points = [(0.0, int(levels[0]))]
    for k in range(1, levels.size):
        if levels[k] != levels[k - 1]:
            t_switch = t_first + k * period
            points.append((t_switch - edge / 2, int(levels[k - 1])))
            points.append((t_switch + edge / 2, int(levels[k])))
    return points


def pwl(points, held=False):
    """PWL text of (time, level) points, a level of 1 standing for vdd.

    HELD gives the DC level of the first point instead.
    """
    if held:
        return f"{{{points[0][1]}*vdd}}"
    return "PWL(" + " ".join(f"{t:.5e} {{{level}*vdd}}" for t, level in points) + ")"


def phase_source(k, held=False):
    """Pulse source of 4 GHz phase K, already in its periodic state at t = 0.

    Phase k rises at T_CK0 + k UI modulo the period, so ck1 and ck2 start
    high and ck0 and ck3 low. With all four low, both latches of a divider
    would be open at once and the circuit would have no operating point.
    HELD gives a DC source at the phase's level at t = 0 instead.
    """
    period = 4 * UI
    rise = (T_CK0 + k * UI) % period
    width = period / 2 - EDGE
    if held:
        return f"Vck{k} cks{k} 0 {{vdd}}" if rise > period / 2 else f"Vck{k} cks{k} 0 0"
    if rise > period / 2:
        fall = rise - period / 2
        return (f"Vck{k} cks{k} 0 PULSE({{vdd}} 0 {fall - EDGE / 2:.5e} {EDGE:.3e} {EDGE:.3e} "
                f"{width:.5e} {period:.5e})")
    return (f"Vck{k} cks{k} 0 PULSE(0 {{vdd}} {rise - EDGE / 2:.5e} {EDGE:.3e} {EDGE:.3e} "
            f"{width:.5e} {period:.5e})")


# netlist inventory

def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def included_files(path):
    """PATH and every file it includes, followed recursively."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: missing")
    files = [path]
    for line in spice_lines(path):
        if line.lower().startswith((".include", ".inc ", ".lib ")):
            target = line.split(None, 1)[1].strip().strip('"').strip("'")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            files += included_files(target)
    return files


def read_subckts(paths):
    """Map each subckt name to its element lines and the models that it defines."""
    subckts = {}
    for path in paths:
        current = None
        for line in spice_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                if current in subckts:
                    raise BenchError(f"{path}: subckt {current} defined twice")
                subckts[current] = {"file": str(path), "elements": [], "models": []}
            elif key == ".ends":
                current = None
            elif current is not None:
                if key == ".model":
                    subckts[current]["models"].append(words[2].split("(")[0].lower())
                elif not key.startswith("."):
                    subckts[current]["elements"].append(words)
    return subckts


def instance_target(words):
    """Subckt name of an X line: the last word that is not a parameter."""
    names = [w for w in words[1:] if "=" not in w]
    return names[-1].lower()


def inventory(subckts, top="lane"):
    """Device counts of every subckt under TOP, and the behavioural elements found."""
    if top not in subckts:
        raise BenchError(f"no subckt {top} in the netlist")
    seen, order, stack = set(), [], [top]
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        if name not in subckts:
            raise BenchError(f"subckt {name} is instantiated but never defined")
        seen.add(name)
        order.append(name)
        for words in subckts[name]["elements"]:
            if words[0][0].lower() == "x":
                stack.append(instance_target(words))

    table, faults = {}, []
    for name in order:
        counts = {"nmos": 0, "pmos": 0, "r": 0, "c": 0, "x": 0, "other": 0}
        foreign = []
        for words in subckts[name]["elements"]:
            kind = words[0][0].lower()
            if kind == "n":
                model = next((w for w in words[5:] if "=" not in w), "").lower()
                if model.startswith("nmos"):
                    counts["nmos"] += 1
                elif model.startswith("pmos"):
                    counts["pmos"] += 1
                else:
                    foreign.append(f"{words[0]} (model {model or 'none'})")
            elif kind in ("r", "c", "x"):
                counts[kind] += 1
            else:
                counts["other"] += 1
                foreign.append(words[0])
        models = [m for m in subckts[name]["models"] if m in XSPICE_MODELS]
        if foreign or models:
            shown = ", ".join(foreign[:6]) + (f" and {len(foreign) - 6} more" if len(foreign) > 6 else "")
            faults.append(f"{name}: {len(foreign)} elements that are not transistors, R, C or X"
                          + (f" ({shown})" if foreign else "")
                          + (f", models {', '.join(sorted(set(models)))}" if models else ""))
        table[name] = counts

    def flat(name):
        counts = table[name]
        total = counts["nmos"] + counts["pmos"]
        for words in subckts[name]["elements"]:
            if words[0][0].lower() == "x":
                total += flat(instance_target(words))
        return total

    for name in order:
        table[name]["devices_flat"] = flat(name)
    return table, faults


def inventory_report(table, subckts):
    lines = [f"{'subckt':<12} {'nmos':>5} {'pmos':>5} {'R':>5} {'C':>5} {'X':>4} "
             f"{'other':>5} {'flat':>7}  file"]
    for name, counts in table.items():
        lines.append(f"{name:<12} {counts['nmos']:>5} {counts['pmos']:>5} {counts['r']:>5} "
                     f"{counts['c']:>5} {counts['x']:>4} {counts['other']:>5} "
                     f"{counts['devices_flat']:>7}  {subckts[name]['file']}")
    return "\n".join(lines)


# received words

def rising_edges(t, v, threshold):
    """Times at which V crosses THRESHOLD going up, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise ValueError("rising_edges: waveform missing or of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("rising_edges: values that are not finite")
    above = v >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_words(t, clock, data, vdd, t_from=0.0):
    """Words on DATA (one waveform a bit, bit 0 first) at the rising edges of CLOCK.

    Every sample must sit in the outer quarters of the supply, or the word is
    garbled and ValueError is raised. Returns the edge times and the words.
    """
    if not data:
        raise ValueError("sample_words: no data bits")
    t = np.asarray(t, dtype=float)
    edges = rising_edges(t, clock, vdd / 2)
    edges = edges[edges >= t_from]
    if edges.size == 0:
        raise ValueError("sample_words: no rising clock edge in the window")
    words = np.zeros(edges.size, dtype=np.int64)
    for bit, wave in enumerate(data):
        wave = np.asarray(wave, dtype=float)
        if wave.size != t.size or not np.all(np.isfinite(wave)):
            raise ValueError(f"sample_words: bit {bit} missing, truncated or not finite")
        level = np.interp(edges, t, wave) / vdd
        unsure = (level > 0.25) & (level < 0.75)
        if unsure.any():
            at = edges[np.argmax(unsure)]
            raise ValueError(f"sample_words: bit {bit} at {level[np.argmax(unsure)]:.2f} vdd "
                             f"at {at * 1e9:.3f} ns")
        words |= (level >= 0.5).astype(np.int64) << bit
    return edges, words


def words_to_bits(words, order, slip=0):
    """Serial bit stream of WORDS, serial position p of a word from rxd bit ORDER[p].

    SLIP moves the word boundary SLIP bits later along the stream, which
    rotates ORDER, as the logic's bit slip does.
    """
    order = np.roll(np.asarray(order), -slip)
    return prbs.unpack_words(np.asarray(words), width=16, order=order)


def choose_slip(candidates):
    """The candidate with the fewest errors per compared bit, the first of equals.

    A slip that drops more words compares fewer bits, so raw counts would favour it.
    """
    if not candidates:
        raise BenchError("no bit slip aligns the received words with the sent bits")
    for candidate in candidates:
        if candidate["bits"] <= 0:
            raise ValueError(f"slip {candidate.get('slip')}: no bits compared")
    return min(candidates, key=lambda candidate: candidate["errors"] / candidate["bits"])


def align(sent, words, order, t_first, log):
    """Bit slip and alignment with the fewest errors per bit, then the errors over every received bit.

    Words that the receiver delivered before the first sent bit could reach it
    (the serialiser's start-up output) are dropped.
    """
    candidates = []
    first_sent = int(math.ceil((t_first - MIN_PIPELINE) / UI))
    for slip in range(16):
        received = words_to_bits(words, order, slip)
        max_latency = min(110, received.size - 16)
        found = prbs.compare(sent[first_sent:], received, max_latency=max_latency, min_bits=16)
        start = first_sent - found["latency"]
        dropped = max(0, -(start // 16))
        if dropped >= words.size:
            continue
        received, start = received[16 * dropped:], start + 16 * dropped
        result = prbs.compare(sent[start:], received, max_latency=0, min_bits=16)
        candidates.append(dict(result, slip=slip, start=start, dropped=dropped))
    best = choose_slip(candidates)
    log.append(f"bit slip {best['slip']}, {best['dropped']} words before the stream dropped, "
               f"first received bit is sent bit {best['start']}")
    return best


# pads

def pad_extremes(t, pads, vdd, t_from=0.0):
    """Highest and lowest voltage of the PADS (name to waveform) from T_FROM on.

    Returns above_vdd_v (the highest less VDD) and below_vss_v (the lowest,
    negative below ground), and for each extreme its value, pad and time.
    """
    if not pads:
        raise ValueError("pad_extremes: no pads")
    highest = lowest = None
    for name, wave in pads.items():
        times, wave = eye.as_waveform(t, wave, f"pad_extremes: {name}")
        inside = times >= t_from
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"pad_extremes: {name} has no samples after {t_from:.4g} s")
        times, wave = times[inside], wave[inside]
        top, bottom = int(np.argmax(wave)), int(np.argmin(wave))
        if highest is None or wave[top] > highest[0]:
            highest = (float(wave[top]), name, float(times[top]))
        if lowest is None or wave[bottom] < lowest[0]:
            lowest = (float(wave[bottom]), name, float(times[bottom]))
    return {"above_vdd_v": highest[0] - vdd, "below_vss_v": lowest[0],
            "highest_v": highest[0], "highest_on": highest[1], "highest_at": highest[2],
            "lowest_v": lowest[0], "lowest_on": lowest[1], "lowest_at": lowest[2]}


# settling

def unsettled(spread, drifts, mode):
    """Why the compared window is not in steady state, or None.

    SPREAD is the relative difference in supply energy between the two PRBS7
    periods and DRIFTS the change in mean level (V) of ctd, ctc and the
    receive pads' common mode (pads) from the first period to the second.
    Only the levels that MODE judges count.
    """
    missing = [name for name in MODES[mode]["settled"] if name not in drifts]
    if missing:
        raise ValueError(f"unsettled: no drift of {', '.join(missing)}")
    judged = {name: drifts[name] for name in MODES[mode]["settled"]}
    if not all(math.isfinite(value) for value in list(judged.values()) + [spread]):
        raise ValueError("unsettled: values that are not finite")
    if spread <= MAX_ENERGY_SPREAD and max(abs(d) for d in judged.values()) <= MAX_TAP_DRIFT:
        return None
    return (f"the two PRBS7 periods differ by {spread * 100:.2f} % in supply energy (at most "
            f"{MAX_ENERGY_SPREAD * 100:g} %), and "
            + ", ".join(f"{name} drifts by {d * 1e3:.3f} mV" for name, d in judged.items())
            + f" (at most {MAX_TAP_DRIFT * 1e3:g} mV)")


def window_mean(t, v, t_start, t_stop):
    """Time average of V over [T_START, T_STOP], the ends interpolated."""
    t, v = eye.as_waveform(t, v, "window_mean")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window_mean: {t_start:.4g} to {t_stop:.4g} s is not inside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inner], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, v)], v[inner], [np.interp(t_stop, t, v)]])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t_stop - t_start))


def tap_drift(t, v, t_start, period, count=2):
    """Mean of V over the last of COUNT windows of PERIOD from T_START, less that over the first."""
    if count < 2:
        raise ValueError("tap_drift: at least two windows are needed")
    first = window_mean(t, v, t_start, t_start + period)
    last_start = t_start + (count - 1) * period
    return window_mean(t, v, last_start, last_start + period) - first


# deck

def check_codes(codes):
    pu, pd = codes
    for name, code in (("pull-up", pu), ("pull-down", pd)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
            raise ValueError(f"{name} code {code!r} is not a 7-bit code")
    return int(pu), int(pd)


def static_inputs(codes, trims=(0, 0), deemph=DEEMPH, data_driver=True, mode="long"):
    """Levels of the static lane inputs, as the logic sets them.

    The logic gates the codes with drv_en and drv_en_clk and sends group
    enables, so DATA_DRIVER low clears the data driver's enables and leaves
    the clock lane's. TRIMS are the two 6-bit trim registers, sign in bit 5.
    MODE sets term_en, high in long mode only.
    """
    pu, pd = check_codes(codes)
    for code in trims:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
            raise ValueError(f"trim {code!r} is not a 6-bit register value")
    if not 0 <= deemph <= 15:
        raise ValueError(f"deemph {deemph!r} is not a 4-bit value")
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}")
    on = 1 if data_driver else 0
    levels = {}
    for k in range(7):
        levels[f"zpu_en{k}"] = on & (pu >> k) & 1
        levels[f"zpd_en{k}"] = on & (pd >> k) & 1
    levels["dm_en"] = on
    for k in range(7):
        levels[f"czpu_en{k}"] = (pu >> k) & 1
        levels[f"czpd_en{k}"] = (pd >> k) & 1
    levels["cdm_en"] = 1
    for k in range(4):
        levels[f"deemph{k}"] = (deemph >> k) & 1
    levels["term_en"] = MODES[mode]["term_en"]
    for sampler, code in enumerate(trims):
        for k in range(6):
            levels[f"trim{sampler}_{k}"] = (code >> k) & 1
    return levels


def lane_ports():
    ports = [f"txd{k}" for k in range(16)] + ["ck0", "ck1", "ck2", "ck3", "clk_word"]
    ports += [f"zpu_en{k}" for k in range(7)] + [f"zpd_en{k}" for k in range(7)] + ["dm_en"]
    ports += [f"czpu_en{k}" for k in range(7)] + [f"czpd_en{k}" for k in range(7)] + ["cdm_en"]
    ports += [f"deemph{k}" for k in range(4)] + ["ck_en"]
    ports += ["txp", "txn", "tckp", "tckn", "rxp", "rxn", "rckp", "rckn", "term_en"]
    ports += [f"trim0_{k}" for k in range(6)] + [f"trim1_{k}" for k in range(6)]
    ports += [f"rxd{k}" for k in range(16)] + ["rclk_word"] + SUPPLIES + ["0"]
    return ports


def common_lines(header, cells, parents, held=False, supplies=("vdd", "vddc")):
    out = [f".include {header}", f".include {cells}"]
    out += [f".include {path}" for path in parents]
    out += ["", "* supplies"] + [f"V{name[1:]} {name} 0 {{vdd}}" for name in supplies]
    out += ["Vhi hi 0 {vdd}", ""]
    out += [f"* phases, {EDGE * 1e12:.0f} ps edges behind {R_SOURCE:.0f} ohm"]
    for k in range(4):
        out.append(phase_source(k, held))
        out.append(f"Rck{k} cks{k} ck{k} {R_SOURCE:g}")
    return out + [""]


def sampler_offsets(netlist, seeds):
    """alter lines that give every sampler device its threshold offset, drawn from SEEDS.

    ngspice reports an instance that the path does not reach as an error, so
    a renamed sampler stops the run instead of leaving it without mismatch.
    """
    if len(seeds) != len(SAMPLERS):
        raise ValueError(f"expected {len(SAMPLERS)} sampler seeds, got {len(seeds)}")
    lines = []
    for instance, seed in zip(SAMPLERS, seeds):
        for device, offset in mismatch.offsets(seed, netlist).items():
            lines.append(f"alter @n.{instance}.{device}[delvtrand] = {offset:.6e}")
    return lines


def write_deck(header, cells, parents, tstop, sent, launches, inputs, ck_en_rise, offsets=(),
               extra_saves=(), aggressors=True, title=None,
               data_file="lane.dat", start="op", nodeset=None, method="newton", mode="long",
               step=STEP_LIMIT):
    """Deck text of the lane run in MODE, long or short.

    START is "op" (from the operating point, NODESET a dict of node voltages
    to start its search from, METHOD one of OP_METHODS), "dc" (that
    operating point alone, printed to DATA_FILE), "uic" (from zero with the
    supplies on) or "settle" (every source held at its level at t = 0, from
    zero for SETTLE_RUN, every node voltage written at the end).
    """
    if start not in ("op", "dc", "uic", "settle"):
        raise ValueError(f"write_deck: unknown start {start!r}")
    if method not in OP_METHODS:
        raise ValueError(f"write_deck: unknown method {method!r}")
    if mode not in MODES:
        raise ValueError(f"write_deck: unknown mode {mode!r}")
    if inputs.get("term_en") != MODES[mode]["term_en"]:
        raise ValueError(f"write_deck: term_en {inputs.get('term_en')!r} does not belong to {mode} mode")
    channel = MODES[mode]["channel"]
    title = title or f"PRBS7 over the {mode} channel, {mode} mode"
    held = start == "settle"
    out = [f"* lane: {title}"] + common_lines(header, cells, parents, held, SUPPLIES)
    out += [f".include {ROOT / 'channel' / (channel + '.sp')}", ""]

    out += ["* lane", "Xlane " + " ".join(lane_ports()) + " lane", ""]

    out += [f"* word bus, {TXD_EDGE * 1e12:.0f} ps edges behind {R_TXD:.0f} ohm, "
            f"launched {TXD_LAUNCH * 1e12:.0f} ps after clk_word rises"]
    words = sent.reshape(-1, 16)
    for bit in range(16):
        points = [(0.0, int(words[0, bit]))]
        for m in range(1, min(words.shape[0], launches.size)):
            if words[m, bit] != words[m - 1, bit]:
                t_switch = launches[m]
                points.append((t_switch - TXD_EDGE / 2, int(words[m - 1, bit])))
                points.append((t_switch + TXD_EDGE / 2, int(words[m, bit])))
        out.append(f"Vtxd{bit} txs{bit} 0 {pwl(points, held)}")
        out.append(f"Rtxd{bit} txs{bit} txd{bit} {R_TXD:g}")
    out.append("")

    out += ["* static inputs"]
    for name, level in inputs.items():
        out.append(f"Rs_{name} {'hi' if level else '0'} {name} {R_STATIC:g}")
    out.append("")

    # ck_en stays low through the operating point, which parks the receive
    # clock path, and rises once the clock lane runs.
    out += ["* receive clock enable",
            f"Vck_en ck_en_s 0 {pwl([(0.0, 0), (ck_en_rise - EDGE / 2, 0), (ck_en_rise + EDGE / 2, 1)], held)}",
            f"Rs_ck_en ck_en_s ck_en {R_STATIC:g}", ""]

    out += ["* logic loads", "Cl_clk_word clk_word 0 5f", "Cl_rclk_word rclk_word 0 5f"]
    out += [f"Cl_rxd{k} rxd{k} 0 1f" for k in range(16)]
    out.append("")

    out += ["* channels, data and forwarded clock",
            "Xchd txp txn rxp rxn a1p_tx a1n_tx a1p_rx a1n_rx a2p_tx a2n_tx a2p_rx a2n_rx "
            f"{channel}",
            "Xchc tckp tckn rckp rckn a3p_tx a3n_tx a3p_rx a3n_rx a4p_tx a4n_tx a4p_rx a4n_rx "
            f"{channel}", ""]

    # Aggressor edges sit near the victim's bit boundaries at the pads, one
    # ser_mux4 window after a phase edge plus an estimated 25 ps.
    terminated = MODES[mode]["aggressor_termination"]
    out += ["* aggressors: own PRBS each, 50 ohm sources, "
            + ("100 ohm and pads" if terminated else "open pads") + " at the far end"]
    if terminated:
        out.append("Vagg_cm agg_cm 0 {vdd/2}")
    count = int(math.ceil(tstop / UI)) + 2
    first = T_CK0 + UI + 25e-12
    for name, (order, tap) in AGGRESSORS.items():
        bits = lfsr(order, tap, count) if aggressors else np.zeros(count, dtype=np.uint8)
        out.append(f"V{name}p {name}p_s 0 {pwl(nrz_points(bits, first, UI), held)}")
        out.append(f"V{name}n {name}n_s 0 {pwl(nrz_points(1 - bits, first, UI), held)}")
        for side in "pn":
            out.append(f"R{name}{side} {name}{side}_s {name}{side}_tx {R_SOURCE:g}")
            out.append(f"Cpad_{name}{side}_tx {name}{side}_tx 0 {{150f*cscale}}")
            out.append(f"Cpad_{name}{side}_rx {name}{side}_rx 0 {{150f*cscale}}")
            if terminated:
                out.append(f"Rterm_{name}{side} {name}{side}_rx {name}_ct {{50*rscale}}")
        if terminated:
            out.append(f"Cct_{name} {name}_ct 0 {{300f*cscale}}")
            out.append(f"Rcm_{name} {name}_ct agg_cm 10k")
    out.append("")

    # Every node gets a shunt to ground (1 Tohm unless the method says
    # otherwise), because the stacks of parked latches and a sampler's trim
    # legs leave nodes that only off devices hold at DC.
    rshunt = OP_METHODS[method][0] if start in ("op", "dc") else OP_METHODS["gmin stepping"][0]
    options = f".options klu gminsteps=0 srcsteps=0 rshunt={rshunt:g} itl1={OP_ITERATIONS} itl2=100"
    if start == "settle":
        return "\n".join(out + [
            options, f".tran 1p {SETTLE_RUN:.6e} {SETTLE_RUN - SETTLE_KEPT:.6e} 2p uic", "",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", *offsets, "run",
            "rusage time", f"wrdata {data_file} all", f"echo {ngspice.DONE}", ".endc", ".end", ""])

    if start in ("op", "dc"):
        if not nodeset:
            raise ValueError("write_deck: a start from the operating point needs a nodeset")
        out += ["* starting guess of the operating point, released once it has converged"]
        out += [f".nodeset v({name})={value:.7g}" for name, value in nodeset.items()]
        out.append("")
    if start == "dc":
        return "\n".join(out + [
            options, "", ".control", *offsets, OP_METHODS[method][1], "op", "rusage time",
            f"print all > {data_file}", f"echo {ngspice.DONE}", ".endc", ".end", ""])

    saves = list(dict.fromkeys(list(SAVES) + list(extra_saves)))
    control = [OP_METHODS[method][1]] if start == "op" else []
    out += [".save " + " ".join(saves), "",
            options, f".tran 1p {tstop:.6e} 0 {step:.3g}" + (" uic" if start == "uic" else ""), "",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", *offsets, *control,
            "run", "rusage time", "rusage totiter", f"wrdata {data_file} " + " ".join(saves),
            f"echo {ngspice.DONE}", ".endc", ".end", ""]
    return "\n".join(out)


# start

def settled_voltages(path):
    """Node voltages at the last time point of a settling run's wrdata file.

    Branch currents and device-internal nodes (names holding '#') are left
    out. The file must hold finite values and at least one node.
    """
    data = ngspice.read_wrdata(path, [])
    if "time" not in data:
        raise ValueError(f"{path}: no time column")
    voltages = {}
    for name, column in data.items():
        low = name.lower()
        if low == "time" or "#" in low or low.startswith("i(") or low.endswith("branch"):
            continue
        if low.startswith("v(") and low.endswith(")"):
            low = low[2:-1]
        voltages[low] = float(column[-1])
    if not voltages:
        raise ValueError(f"{path}: no node voltages")
    return voltages


def op_failed(text):
    """Whether an ngspice log shows that its operating point was not found by Newton's method or source stepping.

    ngspice falls back to a transient of its own (optran), whose end state
    is no DC solution, so that counts as a failure too.
    """
    low = text.lower()
    return "operating point could not be simulated" in low or "transient op" in low


def implausible(values, vdd, margin=0.1, max_current=0.1, supplies=SUPPLIES):
    """What makes a printed operating point physically impossible, or None.

    Newton's method can converge on a spurious root of the device equations
    (one run at ff drew 16 A from vdd with every node inside the rails), so
    every node must lie within MARGIN of the rails and no supply may carry
    more than MAX_CURRENT.
    """
    nodes = {key: value for key, value in values.items() if "#" not in key and not key.endswith("branch")}
    if not nodes:
        return "no node voltages"
    low, high = min(nodes, key=nodes.get), max(nodes, key=nodes.get)
    if nodes[low] < -margin or nodes[high] > vdd + margin:
        name = low if nodes[low] < -margin else high
        return f"{name} at {nodes[name]:.4g} V"
    for supply in (f"{name}#branch" for name in supplies):
        if supply not in values:
            return f"no {supply} current"
        if abs(values[supply]) > max_current:
            return f"{supply} at {values[supply]:.4g} A"
    return None


# clk_rx's front end biases itself through 40 kohm and 50 fF (2 ns), so the
# settling run leaves its cross-coupled pair latched. Once the pair was made
# strong, no method found the lane's operating point from that guess at tt,
# ss or ff, so clk_rx's inner nodes take its own operating point instead.
RECEIVER = "xlane.xrx.xclk"
SELF_BIASED = ("ga", "gb", "ya", "yb", "cki", "ckbi", "ckdi", "ckdbi")


def receiver_nodes(text):
    """clk_rx's inner node voltages from `print all` of its lone deck, under the lane's instance path."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip().lower()
        if not sep or not name.startswith("xclk.") or "#" in name:
            continue
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"clk_rx operating point: {name} = {value.strip()}")
        found[f"{RECEIVER}.{name[len('xclk.'):]}"] = number
    if not found:
        raise ValueError("clk_rx operating point: no inner node printed")
    return found


def receiver_guess(header, cells, folder, vdd):
    """clk_rx alone with ck_en low at its operating point, from mid-supply on its self-biased nodes."""
    lines = ["* clk_rx alone with ck_en low", f".include {header}", f".include {cells}",
             "Vdd vdd 0 {vdd}", "Vmid mid 0 {vdd/2}", "Xclk mid mid 0 ck ckb ckd ckdb vdd 0 clk_rx"]
    lines += [f".nodeset v(xclk.{node})={vdd / 2:.4g}" for node in SELF_BIASED]
    lines += [".options klu rshunt=1e12", "", ".control", "op", "print all > clk_rx_op.txt",
              f"echo {ngspice.DONE}", ".endc", ".end", ""]
    text = ngspice.run("\n".join(lines), folder, "clk_rx_op")
    if op_failed(text):
        raise ValueError("clk_rx alone has no operating point")
    return receiver_nodes((Path(folder) / "clk_rx_op.txt").read_text())


def run_from_op(write, folder, name, log, vdd, overlay=None):
    """Run the deck WRITE(start, nodeset, method, data_file) gives from its operating point, or from zero.

    DATA_FILE None stands for the deck's own data file.

    A settling run gives the starting guess, OVERLAY (node voltages) replaces
    the nodes of it that it names, and each method of OP_METHODS in turn
    searches the operating point alone. The run then repeats the search that
    succeeded. Returns the run's log text and whether it started from the
    operating point.
    """
    try:
        ngspice.run(write("settle", None, "newton", f"{name}_settle.dat"), folder, f"{name}_settle")
        guess = settled_voltages(folder / f"{name}_settle.dat")
    except (ngspice.SimulationError, ValueError) as error:
        log.append(f"the settling run failed ({error}), so the run starts from zero (uic)")
        return ngspice.run(write("uic", None, "newton", None), folder, name), False
    log.append(f"settling run: {len(guess)} node voltages after {SETTLE_RUN * 1e9:g} ns, "
               f"CPU {cpu_seconds((folder / f'{name}_settle.log').read_text()):.1f} s")
    if overlay:
        replaced = {node: value for node, value in overlay.items() if node in guess}
        guess.update(replaced)
        log.append(f"{len(replaced)} of them from clk_rx's own operating point")

    for number, method in enumerate(OP_METHODS):
        dc = f"{name}_dc{number}"
        try:
            text = ngspice.run(write("dc", guess, method, f"{dc}.txt"), folder, dc)
            failed = op_failed(text)
        except ngspice.SimulationError:
            failed = op_failed((folder / f"{dc}.log").read_text())
            if not failed:
                raise
        try:
            cpu = cpu_seconds((folder / f"{dc}.log").read_text())
        except BenchError:
            cpu = math.nan
        if failed:
            log.append(f"operating point by {method}: failed (CPU {cpu:.1f} s, {dc}.log)")
            continue
        values = measure_idle.read_print(folder / f"{dc}.txt")
        wrong = implausible(values, vdd)
        if wrong:
            log.append(f"operating point by {method}: converged on an impossible point, {wrong} "
                       f"(CPU {cpu:.1f} s, {dc}.txt)")
            continue
        log.append(f"operating point by {method}: converged (CPU {cpu:.1f} s)")
        try:
            text = ngspice.run(write("op", guess, method, None), folder, name)
        except ngspice.SimulationError:
            if not op_failed((folder / f"{name}.log").read_text()):
                raise
            text = (folder / f"{name}.log").read_text()
        if not op_failed(text):
            return text, True
        log.append(f"the run did not repeat the operating point by {method} ({name}_op.log)")
        for suffix in ("sp", "log"):
            (folder / f"{name}.{suffix}").replace(folder / f"{name}_op.{suffix}")
        break

    log.append("no operating point to start from, so the run starts from zero (uic)")
    return ngspice.run(write("uic", None, "newton", None), folder, name), False


def receiver_overlay(header, cells, folder, vdd, log):
    """receiver_guess, or None with the reason logged, so that the search still runs from the settling run."""
    try:
        return receiver_guess(header, cells, folder, vdd)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        log.append(f"clk_rx's own operating point was not found ({error})")
        return None


# main

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {n: os.environ[n] for n in names}
    if env["SIGNOFF_CORNER"] not in DRIVER_CODES:
        raise BenchError(f"no driver codes for corner {env['SIGNOFF_CORNER']}")
    return env


def assemble(env, standins, folder):
    """Cells file and parent list, with stand-ins only where asked for."""
    if not standins:
        parents = [ROOT / "spice" / f"{name}.sp" for name in PARENTS + LANE_FILES]
        return Path(env["SIGNOFF_NETLIST"]), parents
    cells = []
    for leaf in LEAVES:
        if leaf in standins:
            cells.append(ROOT / "spice" / "behavioural" / f"{leaf}.sp")
        elif (ROOT / "build" / "netlist" / f"{leaf}.spice").exists():
            cells.append(ROOT / "build" / "netlist" / f"{leaf}.spice")
    path = folder / "cells_standin.spice"
    path.write_text("".join(f".include {c}\n" for c in cells))
    parents = [ROOT / "spice" / ("behavioural" if name in standins else "") / f"{name}.sp"
               for name in PARENTS]
    parents += [ROOT / "spice" / f"{name}.sp" for name in LANE_FILES]
    return path, parents


MODE_KEYS = ["pu_code", "pd_code", "trim0", "trim1", "deemph", "eye_height_mv", "eye_width_ui"]
RUN_KEYS = ["mode"] + MODE_KEYS[:4] + ["seeds"] + MODE_KEYS[4:]
# a stored run of both modes, before the lane characterised its own mode alone
BOTH_MODES_KEYS = MODE_KEYS[:4] + ["seeds"] + MODE_KEYS[4:] + [f"{name}_short" for name in MODE_KEYS]


def mode_inputs(found, mode):
    """What the model run found for MODE, under the long-mode key names, the seeds included."""
    if "mode" in found:
        if found["mode"] != mode:
            raise BenchError(f"the model run trained {found['mode']} mode, not {mode}")
        return {name: found[name] for name in MODE_KEYS + ["seeds"]}
    suffix = "_short" if mode == "short" else ""
    return dict({name: found[name + suffix] for name in MODE_KEYS}, seeds=found["seeds"])


def run_model(folder, log, mode="long"):
    """The model bench's run at this corner for MODE alone: what the logic found and the model's eye.

    benches/model.py provides lane_inputs(folder, log, mode), which characterises
    the blocks for that channel mode, runs the logic on the model in FOLDER and
    returns a dict with the mode, pu_code and pd_code (7-bit), trim0 and trim1
    (6-bit registers, sign in bit 5), seeds (the two samplers' mismatch seeds),
    deemph, and eye_height_mv and eye_width_ui (the model's PRBS7 eye at the
    sampler input).

    The model's own log goes to lane_bench.log, so that none of its lines is
    read as a figure of this bench.
    """
    import model

    found = model.lane_inputs(folder, log=log.append, mode=mode)
    missing = [name for name in RUN_KEYS if name not in found]
    if missing:
        raise BenchError(f"the model run gave no {', '.join(missing)}")
    if found["mode"] != mode:
        raise BenchError(f"the model run trained {found['mode']} mode, not {mode}")
    log.append("model: " + ", ".join(f"{name} {found[name]!r}" for name in RUN_KEYS))
    return {name: found[name] for name in RUN_KEYS}


def reused_model(folder):
    """What the last model run in FOLDER gave, from model_inputs.json or the bench log's model line."""
    path = folder / "model_inputs.json"
    if path.exists():
        found = json.loads(path.read_text())
    else:
        line = next((line for line in (folder / "lane_bench.log").read_text().splitlines()
                     if line.startswith("model: ")), None)
        if line is None:
            raise BenchError(f"{folder}: no model run to reuse")
        found = {}
        for part in re.split(r", (?=[a-z_0-9]+ )", line[len("model: "):]):
            name, value = part.split(" ", 1)
            found[name] = ast.literal_eval(value)
    missing = [name for name in (RUN_KEYS if "mode" in found else BOTH_MODES_KEYS) if name not in found]
    if missing:
        raise BenchError(f"{folder}: the reused model run has no {', '.join(missing)}")
    return found


def sampler_lags(env, cells, folder, vdd, reuse, log):
    """Each sampler's lag from its clock's mid-supply crossing to its decision instant, in seconds.

    Bench clk_rx's two lag decks at this corner (benches/clk_rx.py, sampler_lag),
    run in the folder's lag/ beside the lane run: a data step swept against
    each clock edge in 0.5 ps steps, after a low and after a high latch.
    """
    import clk_rx
    path = folder / "sampler_lags.json"
    if reuse:
        if not path.exists():
            raise BenchError(f"{path}: missing, so the lags cannot be reused")
        try:
            stored = json.loads(path.read_text())
            lags = [float(lag) for lag in stored["lags_s"]]
            bracket = float(stored["bracket_s"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}: garbled ({error!r})") from None
        if len(lags) != 2:
            raise BenchError(f"{path}: {len(lags)} lags, two are needed")
    else:
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = Path(cells).read_text() + "\n"
        try:
            lags, bracket = clk_rx.sampler_lag(header, netlist, vdd, folder / "lag")
        except MeasureError as error:
            raise BenchError(f"sampler lag: {error}") from None
        path.write_text(json.dumps({"lags_s": lags, "bracket_s": bracket}) + "\n")
    log.append(f"sampler lags {lags[0] * 1e12:.3f} and {lags[1] * 1e12:.3f} ps, "
               f"bracket {bracket * 1e12:.3f} ps (clk_rx lag decks)")
    return lags


def sampling_window(t, data, sent, delay_ui, lags, vdd, log, model_instant=None):
    """Each sampler's decision instant against the data window at WINDOW_THRESHOLD (measure/decision.py).

    MODEL_INSTANT, the time at which the model decides sent bit 0, is set against the same windows.
    """
    samplers = [(data[clock], data[output], lag) for (clock, output), lag in zip(SAMPLER_NODES, lags)]
    try:
        found = decision.decision_figures(t, data["v(rxp)"] - data["v(rxn)"], samplers, sent, UI, delay_ui,
                                          vdd, WINDOW_THRESHOLD, T_SETTLE, model_instant=model_instant)
    except (MeasureError, ValueError) as error:
        raise BenchError(f"decision window: {error}") from None
    log.append("decision window at {:.0f} mV: ".format(WINDOW_THRESHOLD * 1e3)
               + ", ".join(f"{name} {value:.4g}" for name, value in found.items()))
    return found


def agreement_pct(model_value, transistor_value):
    """Distance of the model's figure from the transistors', as a share of the transistors'."""
    if not (math.isfinite(model_value) and math.isfinite(transistor_value)):
        raise ValueError("agreement: figures that are not finite")
    if transistor_value <= 0:
        raise ValueError(f"agreement: the transistor figure {transistor_value:g} is not positive")
    return abs(model_value - transistor_value) / transistor_value * 100


def model_stimulus_eye(params, codes, deemph, t, vtx, sent, tstop, skip_ui, max_latency_ui, mode="long"):
    """The model's eye at the sampler input for the bits and aggressor streams of this run.

    The data bits start on the bit boundaries that the run shows at the
    transmit pads, and the aggressor bits on their own sources' edges, so
    both line up against each other as in the run. The eye is measured by
    the same code and over the same window as the transistor eye. The
    result also holds launch_s, where sent bit 0 starts at the transmit
    pads, the model's time zero for that bit.
    """
    import model

    pad = eye.eye(t, vtx, sent, UI, skip_ui=skip_ui, max_latency_ui=max_latency_ui)
    guess = (pad["latency_ui"] + pad["phase_ui"] - 0.5) * UI
    first_data = launch.bit_boundary(t, vtx, UI, guess, start=skip_ui * UI)

    # Before the first sent bit the pads carry what ser16 held from the start (the first word
    # again and again, and its reset state before that). Those bits are read off the pads, so the
    # model sees the same history as the run.
    before = int(math.floor(first_data / UI)) - 1
    history = (np.interp(first_data - (np.arange(before, 0, -1) - 0.5) * UI, t, vtx) > 0).astype(int)
    data = np.concatenate([history, np.asarray(sent).astype(int)])

    # These streams must stay those that write_deck sends.
    count = int(math.ceil(tstop / UI)) + 2
    first_aggressor = T_CK0 + UI + 25e-12
    aggressors = [(lfsr(*AGGRESSORS[name], count), first_aggressor) for name in ("a1", "a2")]
    grid = np.arange(0.0, t[-1], 1e-12)
    wave = model.stimulus_waveform(params, mode, codes[0], codes[1], deemph, grid,
                                   (data, first_data - before * UI), aggressors)
    return dict(eye.eye(grid, wave, sent, UI, skip_ui=skip_ui, max_latency_ui=max_latency_ui), launch_s=first_data)


def model_instant(params, mode, launch_s):
    """Time at which the model decides the bit launched at LAUNCH_S, from its clock parameters."""
    instant = params[f"clock_cross_{mode}_ps"] + params[f"clk_delay_{mode}_ps"]
    if not (math.isfinite(instant) and math.isfinite(launch_s)):
        raise ValueError("model instant: values that are not finite")
    return launch_s + instant * 1e-12


def cpu_seconds(run_log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", run_log)
    if not match:
        raise BenchError("no CPU time in the ngspice log")
    return float(match.group(1))


def run_counts(run_log):
    """Time points and Newton iterations of a transient run, from its ngspice log.

    CPU seconds follow the load on the machine, these two do not.
    """
    rows = re.search(r"No\. of Data Rows\s*:\s*([0-9]+)", run_log)
    iterations = re.search(r"Total iterations\s*=\s*([0-9]+)", run_log)
    if not rows or not iterations:
        raise BenchError("no time points or Newton iterations in the ngspice log")
    return int(rows.group(1)), int(iterations.group(1))


def word_launches(env, cells, parents, folder, vdd, tstop, inputs, offsets, log, reuse=False, mode="long"):
    """Rising edges of clk_word, the launch time of every word and the operating point to start from.

    The edges come from the first 1.3 ns of the lane deck itself with the
    word bus held at the first word, so its starting state, and with it the
    state of the transmit dividers, is exactly that of the lane run. Where
    the operating point fails, both runs start from zero with the supplies
    on (uic), and the settling checks judge the compared window. The lane
    run starts from the same operating point, which is kept with its method
    in operating_point.json (None where it failed).
    """
    if reuse:
        text = (folder / "word_clock.log").read_text()
        ngspice.check_log(text, folder / "word_clock.log")
        from_op = " uic" not in (folder / "word_clock.sp").read_text()
        found = json.loads((folder / "operating_point.json").read_text()) if from_op else None
    else:
        first = prbs.prbs7(16)
        used = {}

        def write(start, nodeset, method, data_file):
            used["nodeset"], used["method"] = nodeset, method
            return write_deck(env["SIGNOFF_HEADER"], cells, parents, 1.3e-9, first, np.zeros(1), inputs,
                              LEAD_IN, offsets, aggressors=True, title="clk_word timing",
                              data_file=data_file or "word_clock.dat", start=start, nodeset=nodeset,
                              method=method, mode=mode, step=step_limit(mode, env["SIGNOFF_CORNER"]))

        text, from_op = run_from_op(write, folder, "word_clock", log, vdd,
                                    receiver_overlay(env["SIGNOFF_HEADER"], cells, folder, vdd, log))
        found = {"method": used["method"], "nodeset": used["nodeset"]} if from_op else None
        if from_op:
            (folder / "operating_point.json").write_text(json.dumps(found) + "\n")
        log.append(f"clk_word timing run CPU {cpu_seconds(text):.1f} s")
    clock = ngspice.read_wrdata(folder / "word_clock.dat", ["v(clk_word)"])
    edges = rising_edges(clock["time"], clock["v(clk_word)"], vdd / 2)
    edges = edges[edges > T_CK0]
    if edges.size < 1:
        raise BenchError("clk_word does not rise in the word clock run")
    edges = edges[0] + WORD * np.arange(int(tstop / WORD) + 2)
    return edges, edges + TXD_LAUNCH, found


def check_word_clock(t, clock, word_edges, vdd):
    """Fail if clk_word in the lane run left the edges that the word bus was launched from."""
    seen = rising_edges(t, clock, vdd / 2)
    for edge in word_edges[word_edges < t[-1] - WORD]:
        if seen.size == 0 or np.min(np.abs(seen - edge)) > 5e-12:
            raise BenchError(f"clk_word edge at {edge * 1e12:.1f} ps moved in the lane run")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=sorted(MODES), default="long",
                        help="channel and receiver mode, with the settings that the logic found for it")
    parser.add_argument("--tstop", type=float, default=TSTOP, help="end of the run in seconds")
    parser.add_argument("--standin", default="",
                        help="comma-separated blocks to replace by behavioural stand-ins "
                             "(bring-up only; the run then fails its transistor check)")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the last run in SIGNOFF_DIR again without simulating")
    parser.add_argument("--reuse-model", action="store_true",
                        help="take the last model run in SIGNOFF_DIR and simulate the lane anew "
                             "(bring-up only)")
    args = parser.parse_args(argv)

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    vdd = float(env["SIGNOFF_VDD"])
    standins = [s for s in args.standin.split(",") if s]
    unknown = [s for s in standins if s not in STANDINS]
    if unknown:
        raise BenchError(f"no stand-in for {', '.join(unknown)}")
    if standins and "SIGNOFF_PROCESS" in os.environ:
        raise BenchError("behavioural stand-ins are for bring-up and are refused under signoff")
    if args.reuse_model and "SIGNOFF_PROCESS" in os.environ:
        raise BenchError("--reuse-model is for bring-up and is refused under signoff")
    log = []
    try:
        return measure_lane(args, env, folder, corner, vdd, standins, log)
    finally:
        (folder / "lane_bench.log").write_text("\n".join(log) + "\n")


def measure_lane(args, env, folder, corner, vdd, standins, log):
    # netlist and inventory
    cells, parents = assemble(env, standins, folder)
    files = included_files(cells) + parents
    subckts = read_subckts(files)
    table, faults = inventory(subckts)
    devices = table["lane"]["devices_flat"]
    log += ["Subckts under lane, with their own elements and the devices below them:",
            inventory_report(table, subckts), ""]
    if faults:
        log += ["Elements that are not transistors:"] + [f"  {f}" for f in faults] + [""]

    # the model run at this corner gives the codes, trims and seeds
    mode = args.mode
    if args.reuse or args.reuse_model:
        found = reused_model(folder)
    else:
        found = run_model(folder / "model", log, mode)
        (folder / "model_inputs.json").write_text(json.dumps(found, default=list) + "\n")
    found = mode_inputs(found, mode)
    codes = check_codes((found["pu_code"], found["pd_code"]))
    trims, seeds, deemph = (found["trim0"], found["trim1"]), tuple(found["seeds"]), found["deemph"]
    log.append(f"{mode} mode: driver codes pu {codes[0]} pd {codes[1]}, trims {trims[0]} and {trims[1]}, "
               f"de-emphasis {deemph:#06b}, sampler seeds {seeds[0]} and {seeds[1]}, all from the model run")
    offsets = [] if "sa_sampler" in standins else sampler_offsets(subckts["sa_sampler"]["file"], seeds)

    # clk_word edges, then the word bus launched from them
    tstop = args.tstop
    inputs = static_inputs(codes, trims, deemph, mode=mode)
    word_edges, launches, found_op = word_launches(env, cells, parents, folder, vdd, tstop, inputs,
                                                   offsets, log, args.reuse, mode)
    from_op = found_op is not None
    log.append(f"clk_word first rises at {word_edges[0] * 1e12:.1f} ps, "
               f"txd word m launched at {launches[0] * 1e12:.1f} ps + m ns")
    sent = prbs.prbs7(16 * launches.size)
    deck = write_deck(env["SIGNOFF_HEADER"], cells, parents, tstop, sent, launches, inputs, LEAD_IN,
                      offsets, start="op" if from_op else "uic",
                      nodeset=found_op["nodeset"] if from_op else None,
                      method=found_op["method"] if from_op else "newton", mode=mode,
                      step=step_limit(mode, env["SIGNOFF_CORNER"]))

    # simulation
    if args.reuse:
        run_log = (folder / "lane.log").read_text()
        ngspice.check_log(run_log, folder / "lane.log")
    else:
        run_log = ngspice.run(deck, folder, "lane")
    if from_op and op_failed(run_log):
        raise BenchError("the lane run did not find the operating point that the clk_word timing run found")
    cpu_s = cpu_seconds(run_log)
    time_points, iterations = run_counts(run_log)
    data = ngspice.read_wrdata(folder / "lane.dat", SAVES)
    t = data["time"]
    check_word_clock(t, data["v(clk_word)"], word_edges, vdd)

    # received words and bit errors
    order = DESER_ORDER["standin" if "deser16" in standins else "transistor"]
    edges, words = sample_words(t, data["v(rclk_word)"],
                                [data[f"v(rxd{k})"] for k in range(16)], vdd, T_COMPARE)
    log.append(f"rxd words from {edges[0] * 1e9:.3f} ns to {edges[-1] * 1e9:.3f} ns: {words.size}")
    result = align(sent, words, order, edges[0], log)

    # eye at the sampler input, from the end of settling
    vdiff = data["v(rxp)"] - data["v(rxn)"]
    skip_ui = T_SETTLE / UI
    eye_result = eye.eye(t, vdiff, sent, UI, skip_ui=skip_ui, max_latency_ui=int(MAX_PIPELINE / UI))
    centre = (eye_result["latency_ui"] + eye_result["phase_ui"]) * UI
    eye.plot_eye(t, vdiff, UI, folder / "eye.png", t0=centre, skip_ui=skip_ui,
                 title=f"lane sampler input, {mode} channel, {corner}")

    # the model on the same data and aggressor bits
    import model_params
    params = model_params.read(folder / "model" / "model.params")
    modelled = model_stimulus_eye(params, codes, deemph, t, data["v(txp)"] - data["v(txn)"], sent, tstop,
                                  skip_ui, int(MAX_PIPELINE / UI), mode)

    # each sampler's decision instant, and the model's, against the data window, with its lag at this corner
    lags = sampler_lags(env, cells, folder, vdd, args.reuse, log)
    window = sampling_window(t, data, sent, eye_result["latency_ui"] + eye_result["phase_ui"], lags, vdd, log,
                             model_instant(params, mode, modelled["launch_s"]))

    # receive pads against the rails, from the end of settling
    pads = pad_extremes(t, {"rxp": data["v(rxp)"], "rxn": data["v(rxn)"]}, vdd, T_SETTLE)

    # energy over two whole PRBS7 periods that end with the last compared word
    t_stop = edges[-1]
    t_start = t_stop - 2 * PRBS7_PERIOD
    if t_start < T_SETTLE:
        raise BenchError(f"two PRBS7 periods before {t_stop * 1e9:.3f} ns reach back into the settling time")
    full = np.full_like(t, vdd)
    supplies = [(name, 1.0, full, -data[f"i({name})"]) for name in SUPPLIES]
    sources = [(name, WEIGHTS[name], full, -data[f"i({name})"]) for name in SUPPLIES]
    sources.append(("static", 1.0, full, energy.drawn_current(-data["i(vhi)"])))
    for k in range(4):
        current = (data[f"v(cks{k})"] - data[f"v(ck{k})"]) / R_SOURCE
        sources.append((f"ck{k}", 1.0, full, energy.drawn_current(current)))
    for k in range(16):
        current = (data[f"v(txs{k})"] - data[f"v(txd{k})"]) / R_TXD
        sources.append((f"txd{k}", 1.0, full, energy.drawn_current(current)))
    power = energy.energy_per_bit_pj(t, sources, BIT_RATE, t_start, t_stop)
    supply_power = energy.energy_per_bit_pj(t, supplies, BIT_RATE, t_start, t_stop)
    split = energy.block_split(power, BLOCKS, BIT_RATE)

    # settling: equal energy in both periods, steady common modes
    spread = energy.energy_spread(energy.period_energies(t, supplies, t_start, PRBS7_PERIOD, 2))
    levels = {"ctd": data[TAPS[0]], "ctc": data[TAPS[1]], "pads": (data["v(rxp)"] + data["v(rxn)"]) / 2}
    drifts = {name: tap_drift(t, level, t_start, PRBS7_PERIOD) for name, level in levels.items()}

    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "eye_height_mv": eye_result["height_v"] * 1e3,
        "eye_width_ui": eye_result["width_ui"],
        "energy_pj": power["total_pj"],
        "sampler_lag0_ps": lags[0] * 1e12,
        "sampler_lag1_ps": lags[1] * 1e12,
        "sampler_resolve_in_time": window["in_time"],
        **{f"power_{name}_mw": supply_power[name] for name in SUPPLIES},
        "power_inputs_mw": sum(power[name] for name in BLOCKS["inputs"]),
        **{f"energy_{name}_pj": value for name, value in split.items()},
        "rx_pad_above_vdd_mv": pads["above_vdd_v"] * 1e3,
        "rx_pad_below_vss_mv": pads["below_vss_v"] * 1e3,
        "model_eye_height_mv": modelled["height_v"] * 1e3,
        "model_eye_width_ui": modelled["width_ui"],
        "model_prbs7_eye_height_mv": found["eye_height_mv"],
        "model_prbs7_eye_width_ui": found["eye_width_ui"],
        "energy_spread_pct": spread * 100,
        "ctd_drift_mv": drifts["ctd"] * 1e3,
        "ctc_drift_mv": drifts["ctc"] * 1e3,
        "rx_cm_drift_mv": drifts["pads"] * 1e3,
        "pu_code": codes[0],
        "pd_code": codes[1],
        "trim0": trims[0],
        "trim1": trims[1],
        "deemph": deemph,
        "devices": devices,
        "from_op": int(from_op),
        "ui_simulated": tstop / UI,
        "cpu_s": cpu_s,
        "cpu_s_per_bit": cpu_s / (tstop / UI),
        "time_points": time_points,
        "newton_iterations": iterations,
    }
    # A sampler without a window at the threshold has no margin, so its row fails on the missing figure.
    if "margin_ps" in window:
        figures["sampling_margin_ps"] = window["margin_ps"]
    else:
        log.append("sampling_margin_ps: a sampler has no data window at the threshold")
    if "resolve_ps" in window:
        figures["sampler_resolve_ps"] = window["resolve_ps"]
    # Each instant is given from its sampler's window centre, and a sampler without a window has none.
    for n in range(len(SAMPLERS)):
        for name, key in (("sampler_from_centre", "instant_from_centre_ps"),
                          ("model_from_centre", "model_from_centre_ps"), ("instant_error", "instant_error_ps")):
            if f"s{n}_{key}" in window:
                figures[f"{name}{n}_ps"] = window[f"s{n}_{key}"]
    if "instant_error_ps" in window:
        figures["instant_error_ps"] = window["instant_error_ps"]
    else:
        log.append("instant_error_ps: a sampler has no data window at the threshold")
    # A closed transistor eye has no agreement figure, so the rows fail on the missing figure.
    for name, key, scale in (("height_agreement_pct", "height_v", 1e3), ("width_agreement_pct", "width_ui", 1.0)):
        transistor = eye_result[key] * scale
        if transistor > 0:
            figures[name] = agreement_pct(modelled[key] * scale, transistor)
        else:
            log.append(f"{name}: the transistor eye is closed ({transistor:.4g}), no agreement figure")
    log.append(f"eye phase {eye_result['phase_ui']:.3f} UI, latency {eye_result['latency_ui']} UI")
    log.append(f"model eye on the same bits: phase {modelled['phase_ui']:.3f} UI, "
               f"latency {modelled['latency_ui']} UI")
    log.append(f"energy window {t_start * 1e9:.3f} to {t_stop * 1e9:.3f} ns, weighted mW: "
               + ", ".join(f"{k} {v:.4g}" for k, v in power.items() if k != "total_pj"))
    log += ["energy split, the clock lane's supplies counted at one eighth:",
            f"  {'block':<11} {'sources':<24} {'mW':>8} {'pJ/bit':>8}"]
    for name, members in BLOCKS.items():
        shown = ", ".join(members) if len(members) < 3 else "static, ck0..3, txd0..15"
        log.append(f"  {name:<11} {shown:<24} {split[name] * BIT_RATE * 1e-9:>8.4f} {split[name]:>8.4f}")
    log.append("supplies, each at full weight: "
               + ", ".join(f"{name} {supply_power[name]:.4f} mW" for name in SUPPLIES))
    log.append(f"receive pads from {T_SETTLE * 1e9:g} ns: highest {pads['highest_v']:.4f} V on {pads['highest_on']} "
               f"at {pads['highest_at'] * 1e9:.3f} ns, lowest {pads['lowest_v']:.4f} V on {pads['lowest_on']} "
               f"at {pads['lowest_at'] * 1e9:.3f} ns")
    log.append(f"ngspice CPU {cpu_s:.1f} s for {tstop / UI:.0f} UI simulated")
    log += [f"{name} = {value:.6g}" for name, value in figures.items()]
    if standins:
        log.append("stand-ins used: " + ", ".join(standins))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    status = 0
    reason = unsettled(spread, drifts, mode)
    if reason:
        print(f"lane: not settled: {reason}", file=sys.stderr)
        status = 4
    if faults:
        print("lane: behavioural elements inside the IP, see lane_bench.log", file=sys.stderr)
        status = 3
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(2)
