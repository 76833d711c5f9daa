"""Edge timing on sampled waveforms: crossings, path delays, duty cycle, decision flips."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Times at which VALUE crosses LEVEL going 'rise' or 'fall', linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal-length arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def path_delays(starts, ends, longest):
    """Delay from each start event to the first end event after it.

    Starts with no end event within LONGEST are dropped, and at least one
    delay must remain.
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.sort(np.asarray(ends, dtype=float))
    delays = []
    for start in starts:
        position = np.searchsorted(ends, start, side="right")
        if position < ends.size and ends[position] - start <= longest:
            delays.append(ends[position] - start)
    if not delays:
        raise MeasureError("no end event follows a start event within the window")
    return np.array(delays)


def duty_cycle(time, value, level):
    """Share of each whole period (rising edge to rising edge) spent above LEVEL, averaged."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {start:.4g} s")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))


def flip_time(offsets, decisions):
    """Step time at which a sampler's decision flips.

    DECISIONS[k] is true when the sampler took the level after a data step
    placed at OFFSETS[k]. Early steps must give true and late ones false,
    with one change in between; the midpoint of that change is returned.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if offsets.size != decisions.size or offsets.size < 2:
        raise MeasureError("need two or more offsets, each with a decision")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    changes = np.nonzero(decisions[:-1] != decisions[1:])[0]
    if changes.size != 1:
        raise MeasureError(f"the decision changes {changes.size} times over the sweep")
    k = changes[0]
    if not decisions[k]:
        raise MeasureError("the decision goes from the old level to the new one as the step moves later")
    return 0.5 * (offsets[k] + offsets[k + 1])


def clock_shape(time, value, period):
    """Levels, mean 10-90 % rise and fall times and mid-level edges of a clock.

    Each level is the mean value a quarter period after the edges that lead
    to it, so an overshoot at an edge does not count as swing. Every period
    must hold exactly one rising and one falling edge, and at least two
    whole periods are needed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("the clock waveform is missing or garbled")
    bottom, top = float(np.min(value)), float(np.max(value))
    if top - bottom <= 0:
        raise MeasureError("the clock does not move")
    rises = crossings(time, value, (bottom + top) / 2, "rise")
    falls = crossings(time, value, (bottom + top) / 2, "fall")
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges, at least 3 needed")
    if np.max(np.abs(np.diff(rises) - period)) > 0.1 * period:
        raise MeasureError("the clock's periods differ from the expected one by more than 10 %")
    for start, stop in zip(rises[:-1], rises[1:]):
        if np.count_nonzero((falls > start) & (falls < stop)) != 1:
            raise MeasureError(f"no single falling edge in the period from {start:.6g} s")

    def level(edges):
        reads = edges + period / 4
        return float(np.mean(np.interp(reads[reads <= time[-1]], time, value)))

    low, high = level(falls), level(rises)

    def edge_time(direction):
        ten = crossings(time, value, low + 0.1 * (high - low), direction)
        ninety = crossings(time, value, low + 0.9 * (high - low), direction)
        first, last = (ten, ninety) if direction == "rise" else (ninety, ten)
        spans = [last[last > start][0] - start for start in first if np.any(last > start)]
        if not spans:
            raise MeasureError(f"no whole {direction} edge")
        return float(np.mean(spans))

    return {"low": low, "high": high, "rise": edge_time("rise"), "fall": edge_time("fall"),
            "rises": rises, "falls": falls}
