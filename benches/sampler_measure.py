"""Measurements of the sa_sampler bench, kept apart from the simulations so that they can be tested."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, value, level, after, rising):
    """First time after AFTER at which VALUE crosses LEVEL in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds values that are not finite")
    above = value >= level if rising else value <= level
    start = np.searchsorted(time, after, side="left")
    for i in range(max(start, 1), time.size):
        if above[i] and not above[i - 1]:
            fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    return None


def clock_edges(time, clk, vdd):
    """Rising crossings of vdd/2 on the clock pin."""
    edges = []
    after = time[0]
    while True:
        edge = crossing(time, clk, vdd / 2, after, True)
        if edge is None:
            return edges
        edges.append(edge)
        after = edge + 1e-12


def decision_times(time, clk, q, qb, vdd, signs, count_misses=False):
    """Resolve and latch times after each rising clock edge.

    SIGNS holds the expected decision at each edge (+1 for q high, -1 for q low,
    0 to skip the edge). The resolve time runs from the edge to |q - qb| = vdd/2 in
    the expected direction, the latch time to the later of q and qb crossing vdd/2.
    A decision that is wrong or does not come before the next edge raises, or with
    COUNT_MISSES is entered with both times at the full window and flagged as missed.
    Each result is (resolve, latch, sign, missed).
    """
    edges = clock_edges(time, clk, vdd)
    if len(edges) < len(signs):
        raise MeasureError(f"{len(edges)} clock edges for {len(signs)} decisions")
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    results = []
    for k, sign in enumerate(signs):
        if sign == 0:
            continue
        edge = edges[k]
        limit = edges[k + 1] if k + 1 < len(edges) else time[-1]
        resolved = crossing(time, sign * (q - qb), vdd / 2, edge, True)
        q_cross = crossing(time, q, vdd / 2, edge, sign > 0)
        qb_cross = crossing(time, qb, vdd / 2, edge, sign < 0)
        if None in (resolved, q_cross, qb_cross) or max(resolved, q_cross, qb_cross) > limit:
            if not count_misses:
                raise MeasureError(f"no decision {sign:+d} after the clock edge at {edge * 1e12:.1f} ps")
            results.append((limit - edge, limit - edge, sign, True))
            continue
        results.append((resolved - edge, max(q_cross, qb_cross) - edge, sign, False))
    if not results:
        raise MeasureError("no decision was measured")
    return results


def worst_times(results):
    """Worst resolve and latch times over every decision, in seconds."""
    if not results:
        raise MeasureError("no decision was measured")
    return max(r[0] for r in results), max(r[1] for r in results)


def missed(results):
    """Number of decisions that were wrong or came after the next edge."""
    return sum(1 for r in results if r[3])


def search_result(guess, moved, span, steps):
    """Threshold from a bisection run in one transient.

    The input started at GUESS and moved by span/4, span/8, ... against each of
    STEPS decisions, ending MOVED away. A threshold outside the window
    GUESS +- span/2 leaves the input pinned at an edge of it, which raises.
    """
    guess = np.asarray(guess, dtype=float)
    moved = np.asarray(moved, dtype=float)
    if guess.shape != moved.shape or not np.all(np.isfinite(moved)):
        raise MeasureError("search results are missing or not finite")
    edge = span / 2 * (1 - 2.0 ** (1 - steps))
    outside = np.flatnonzero(np.abs(moved) > edge)
    if outside.size:
        raise MeasureError(f"threshold outside its search window for entries {outside.tolist()}")
    return guess + moved


def memory_steps(after_high, after_low, trim_pos, trim_neg):
    """Largest |threshold after high - threshold after low| in units of the mean trim step.

    The mean step is the span from code -31 to code +31 divided by the 62 steps
    between them.
    """
    after_high = np.asarray(after_high, dtype=float)
    after_low = np.asarray(after_low, dtype=float)
    if after_high.size == 0 or after_high.shape != after_low.shape:
        raise MeasureError("the thresholds after high and after low decisions do not pair up")
    if not (np.all(np.isfinite(after_high)) and np.all(np.isfinite(after_low))):
        raise MeasureError("a threshold is not finite")
    step = (trim_pos + trim_neg) / 62
    if not step > 0:
        raise MeasureError("the trim range is not positive")
    return float(np.max(np.abs(after_high - after_low)) / step)


def code_position(sign, magnitude):
    """Place of a sign-magnitude code on one axis, so that -0 and +0 are neighbours."""
    if magnitude < 0 or magnitude > 31 or sign not in (0, 1):
        raise MeasureError(f"no trim code with sign {sign} and magnitude {magnitude}")
    return (magnitude + 0.5) * (-1 if sign else 1)


def trim_figures(codes, thresholds):
    """Trim range at both ends and the largest step between adjacent codes.

    CODES is a list of (sign, magnitude) and THRESHOLDS the input voltage at which
    the decision flips for each. The shift of each end is taken from the mean of
    the two zero codes, and the positive and negative ends are the larger and the
    smaller shift, so the figures do not depend on the DAC's polarity. Every one
    of the 64 codes must be present. Returns (positive, negative as a magnitude,
    step, reversals), where reversals counts the steps that go against the trend.
    """
    if len(codes) != len(thresholds):
        raise MeasureError("codes and thresholds differ in number")
    thresholds = np.asarray(thresholds, dtype=float)
    if not np.all(np.isfinite(thresholds)):
        raise MeasureError("a threshold is not finite")
    position = {code_position(*c): v for c, v in zip(codes, thresholds)}
    expected = {code_position(s, m) for s in (0, 1) for m in range(32)}
    if set(position) != expected or len(codes) != 64:
        raise MeasureError("the trim sweep must hold each of the 64 codes once")
    ordered = np.array([position[p] for p in sorted(position)])
    zero = (position[0.5] + position[-0.5]) / 2
    ends = (position[31.5] - zero, position[-31.5] - zero)
    steps = np.diff(ordered)
    trend = np.sign(ordered[-1] - ordered[0])
    reversals = int(np.sum(np.sign(steps) == -trend))
    return max(ends), -min(ends), float(np.max(np.abs(steps))), reversals


def flip_time(step_times, decided_high):
    """Latest input step time that still gives the new decision, from a sorted sweep.

    STEP_TIMES are sorted, and DECIDED_HIGH tells for each whether the sampler
    already saw the new level. The sweep must hold exactly one change, from seen to
    not seen; returns the bracket around it.
    """
    step_times = np.asarray(step_times, dtype=float)
    decided_high = np.asarray(decided_high, dtype=bool)
    if step_times.size < 2 or step_times.size != decided_high.size:
        raise MeasureError("sweep is too short or its columns differ in length")
    if np.any(np.diff(step_times) <= 0):
        raise MeasureError("step times must rise")
    changes = np.flatnonzero(decided_high[:-1] != decided_high[1:])
    if changes.size != 1 or not decided_high[changes[0]]:
        raise MeasureError("the decisions do not change once from seen to not seen")
    k = changes[0]
    return step_times[k], step_times[k + 1]
