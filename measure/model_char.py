"""Measurements that turn the model bench's ngspice runs into model parameters."""

import numpy as np

from measure.signal import checked_arrays


class MeasureError(ValueError):
    pass


def waveform(what, time, value):
    time, value = checked_arrays(what, [("time", time), ("value", value)])
    if time.size != value.size:
        raise MeasureError(f"{what}: {time.size} times for {value.size} values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return time, value


def conductance_fit(units, ohms):
    """Least-squares line G = g0 + gunit * units through measured impedances, both in mS."""
    units = np.asarray(units, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if units.size < 2 or units.size != ohms.size:
        raise MeasureError("a conductance fit needs at least two codes with one impedance each")
    if np.any(~np.isfinite(ohms)) or np.any(ohms <= 0):
        raise MeasureError("impedances must be positive and finite")
    if np.unique(units).size < 2:
        raise MeasureError("a conductance fit needs two different codes")
    gunit, g0 = np.polyfit(units, 1e3 / ohms, 1)
    return float(g0), float(gunit)


def small_signal_ohm(v_a, i_a, v_b, i_b):
    """Impedance from two forced points, current positive out of the node."""
    if i_a == i_b:
        raise MeasureError("equal currents at both forced points")
    return float(-(v_b - v_a) / (i_b - i_a))


def settled_mean(time, value, start, stop, tail=0.3):
    """Mean over the last TAIL share of the window, where the node has settled."""
    time, value = waveform("settled mean", time, value)
    begin = stop - tail * (stop - start)
    keep = (time >= begin) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"too few points between {begin:.4g} and {stop:.4g} s")
    return float(np.mean(value[keep]))


def pulse_samples(time, value, launch, step, count, baseline_span):
    """Response from LAUNCH on a grid of STEP, less the level held over BASELINE_SPAN before it."""
    time, value = waveform("pulse", time, value)
    if launch - baseline_span < time[0] or launch + step * (count - 1) > time[-1]:
        raise MeasureError("the pulse window leaves the run")
    before = (time >= launch - baseline_span) & (time <= launch)
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline before the pulse")
    baseline = float(np.mean(value[before]))
    grid = launch + step * np.arange(count)
    return np.interp(grid, time, value) - baseline, baseline


def rising_crossings(time, value, level=0.0):
    """Times at which VALUE rises through LEVEL, interpolated."""
    time, value = waveform("crossings", time, value)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delay_after(sources, events, earliest, latest):
    """Mean delay from each source time to its first event between EARLIEST and LATEST after it."""
    sources = np.asarray(sources, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    delays = []
    for t in sources:
        found = events[(events > t + earliest) & (events <= t + latest)]
        if found.size:
            delays.append(found[0] - t)
    if len(delays) < max(2, sources.size // 2):
        raise MeasureError(f"only {len(delays)} of {sources.size} source edges found an event")
    return float(np.mean(delays))


def flip_offset(offsets, caught):
    """Where a sampler stops catching a new level.

    OFFSETS are step times after the clock's reference edge, CAUGHT whether the decision took
    the new level. An early step is caught and a late one missed. The boundary that explains
    the most decisions is taken, midway between its two offsets, and at most one decision may
    disagree with it, because a step at the instant itself can go either way.
    """
    offsets = np.asarray(offsets, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if offsets.size != caught.size or offsets.size < 3:
        raise MeasureError("offsets and decisions differ in length or are too few")
    order = np.argsort(offsets)
    offsets, caught = offsets[order], caught[order]
    scores = [np.count_nonzero(caught[:k]) + np.count_nonzero(~caught[k:]) for k in range(1, offsets.size)]
    best = int(np.argmax(scores)) + 1
    if scores[best - 1] < offsets.size - 1:
        raise MeasureError(f"the decisions fit no single boundary ({offsets.size - scores[best - 1]} disagree)")
    if not caught[0] or caught[-1]:
        raise MeasureError("the sweep does not bracket the sampling instant")
    return float(0.5 * (offsets[best - 1] + offsets[best]))


def trim_curve(codes, added):
    """Added input voltage at every 6-bit trim word, by linear interpolation between measured codes.

    CODES are signed trim codes (-31 to 31), ADDED the input-referred voltage that each adds.
    Returns 64 values indexed by the sign-magnitude word (sign in bit 5).
    """
    codes = np.asarray(codes, dtype=float)
    added = np.asarray(added, dtype=float)
    if codes.size != added.size or codes.size < 2:
        raise MeasureError("a trim curve needs at least two codes")
    if codes.min() > -31 or codes.max() < 31:
        raise MeasureError("a trim curve must span -31 to 31")
    if np.unique(codes).size != codes.size:
        raise MeasureError("a code was measured twice")
    order = np.argsort(codes)
    curve = np.empty(64)
    for word in range(64):
        signed = -(word & 31) if word & 32 else word & 31
        curve[word] = np.interp(signed, codes[order], added[order])
    return curve


def taps_at(pulse, step, instant, ui, pre, post):
    """Pulse samples at INSTANT + k UI for k = -PRE to POST, zero outside the record."""
    pulse = np.asarray(pulse, dtype=float)
    grid = np.arange(pulse.size) * step
    times = instant + ui * np.arange(-pre, post + 1)
    return np.interp(times, grid, pulse, left=0.0, right=0.0)


def worst_eye_height(taps, cursor):
    """Inner eye height of a symmetric NRZ signal: twice the main tap less every other tap's magnitude.

    TAPS are responses to a unit pulse (0 to 1 of the full swing), so a level of plus or minus a
    half gives plus or minus half of each tap.
    """
    taps = np.asarray(taps, dtype=float)
    others = np.abs(np.delete(taps, cursor)).sum()
    return float(taps[cursor] - others)


def pattern_eye_height(taps, cursor, bits):
    """Inner eye height for a periodic bit pattern: lowest one less highest zero."""
    taps = np.asarray(taps, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.size < taps.size:
        raise MeasureError("the pattern is shorter than the pulse")
    levels = bits - 0.5
    # circular convolution, so the pattern repeats
    n = bits.size
    index = (np.arange(n)[:, None] - (np.arange(taps.size)[None, :] - cursor)) % n
    values = (levels[index] * taps[None, :]).sum(axis=1)
    ones = values[bits > 0.5]
    zeros = values[bits < 0.5]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the pattern needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_width(heights, phases):
    """Width of the open region around the best phase, interpolated at zero height."""
    heights = np.asarray(heights, dtype=float)
    phases = np.asarray(phases, dtype=float)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return 0.0
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    if left == 0 or right == heights.size - 1:
        raise MeasureError("the eye is open at the end of the phase sweep")

    def edge(a, b):
        return phases[a] + (phases[b] - phases[a]) * heights[a] / (heights[a] - heights[b])

    return float(edge(right, right + 1) - edge(left, left - 1))


def timing_margin(heights, phases, rj_rms, q):
    """Timing margin around phase zero at a BER: both distances to the eye edges, less the jitter.

    Data and clock edges each carry RJ_RMS, so Q times their root sum is taken off each side.
    Returns the sum of both sides, or a negative figure where the jitter closes a side.
    """
    heights = np.asarray(heights, dtype=float)
    phases = np.asarray(phases, dtype=float)
    centre = int(np.argmin(np.abs(phases)))
    if heights[centre] <= 0:
        raise MeasureError("the eye is closed at the sampling instant")
    left = centre
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = centre
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    if left == 0 or right == heights.size - 1:
        raise MeasureError("the eye is open at the end of the phase sweep")

    def edge(a, b):
        return phases[a] + (phases[b] - phases[a]) * heights[a] / (heights[a] - heights[b])

    jitter = q * np.hypot(rj_rms, rj_rms)
    early = phases[centre] - edge(left, left - 1) - jitter
    late = edge(right, right + 1) - phases[centre] - jitter
    return float(early + late)
