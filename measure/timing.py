"""Edge, window and bit-stream measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("samples that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, direction="both"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[~above[index]]
    elif direction == "fall":
        index = index[above[index]]
    elif direction != "both":
        raise MeasureError(f"unknown direction {direction!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def busy_intervals(t, v, low, high):
    """Intervals where v is strictly between low and high.

    A clean digital node is busy only while it moves from one rail band to
    the other, so these are its transitions, glitches included.
    """
    if not low < high:
        raise MeasureError("low must be below high")
    t, v = _check(t, v)
    inside = (v > low) & (v < high)
    intervals = []
    edges = np.nonzero(inside[1:] != inside[:-1])[0]
    start = t[0] if inside[0] else None
    for i in edges:
        level = high if (v[i] >= high or v[i + 1] >= high) else low
        tc = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
        if inside[i + 1]:
            start = tc
        else:
            intervals.append((start, tc))
            start = None
    if start is not None:
        intervals.append((start, t[-1]))
    return intervals


def transitions(t, v, low, high):
    """Busy intervals in which v crosses the mid level: changes of state.

    Coupling bumps that leave a rail band and come back without reaching
    the middle are left out.
    """
    t, v = _check(t, v)
    middle = crossings(t, v, (low + high) / 2)
    return [(s, e) for s, e in busy_intervals(t, v, low, high)
            if np.any((middle >= s) & (middle <= e))]


def high_intervals(t, signals, level):
    """Intervals where every signal in SIGNALS is above level."""
    if not signals:
        raise MeasureError("no signals")
    events = []
    state = []
    for index, v in enumerate(signals):
        t, v = _check(t, v)
        state.append(bool(v[0] >= level))
        events += [(c, index, True) for c in crossings(t, v, level, "rise")]
        events += [(c, index, False) for c in crossings(t, v, level, "fall")]
    events.sort()
    intervals = []
    start = None
    for time, index, high in events:
        state[index] = high
        if start is None and all(state):
            start = time
        elif start is not None and not all(state):
            intervals.append((start, time))
            start = None
    return intervals


def window_margins(busy, windows, start=None, stop=None):
    """Least distance from busy intervals to each window, before and after it.

    Only windows with a transition-free neighbourhood known on both sides are
    judged: the window must lie inside [start, stop]. A busy interval that
    overlaps a window gives a negative margin on both sides. Returns
    (before, after), the minimum over the judged windows.
    """
    judged = [(a, b) for a, b in windows
              if (start is None or a >= start) and (stop is None or b <= stop)]
    if not judged:
        raise MeasureError("no window to judge")
    before = after = np.inf
    for a, b in judged:
        for s, e in busy:
            if s < b:
                before = min(before, a - e)
            if e > a:
                after = min(after, s - b)
    if not (np.isfinite(before) and np.isfinite(after)):
        raise MeasureError("no transition on one side of the windows")
    return before, after


def edge_times(t, v, low, high):
    """Rise and fall times between the low and high levels (20-80 % and such)."""
    t, v = _check(t, v)
    rises, falls = [], []
    for s, e in busy_intervals(t, v, low, high):
        if s <= t[0] or e >= t[-1]:
            continue
        step = np.interp(e, t, v) - np.interp(s, t, v)
        if step > 0.5 * (high - low):
            rises.append(e - s)
        elif step < -0.5 * (high - low):
            falls.append(e - s)
    return np.array(rises), np.array(falls)


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, the first one first."""
    if not 0 < seed < 128:
        raise MeasureError("a PRBS7 seed is 7 bits and not zero")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def sample_bits(t, v, times, threshold=0.0):
    """Decisions of v at the given times, 1 above threshold."""
    t, v = _check(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no sampling times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sampling times outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(int)


def align(received, sent, max_latency):
    """Find the latency at which RECEIVED best matches SENT.

    received[i + latency] is compared with sent[i] for every i that both
    hold. Returns (errors, bits, latency) for the best latency.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0 or sent.size == 0:
        raise MeasureError("empty bit stream")
    best = None
    for latency in range(0, max_latency + 1):
        count = min(sent.size, received.size - latency)
        if count <= 0:
            break
        errors = int(np.sum(received[latency:latency + count] != sent[:count]))
        if best is None or errors < best[0]:
            best = (errors, count, latency)
    if best is None:
        raise MeasureError("the received stream is shorter than the latency range")
    return best


def charge(t, current, start, stop):
    """Charge from the integral of current over [start, stop]."""
    t, current = _check(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("integration interval outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return np.trapezoid(np.interp(grid, t, current), grid)
