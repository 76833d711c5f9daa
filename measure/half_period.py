"""Half-periods of a clock whose edges come from several sources in turn."""

import numpy as np

from measure import timing
from measure.signal import checked_arrays


def half_periods(t, v, level, period, start, stop, count=4):
    """Half-periods of V between START and STOP, grouped by the edge that opens them.

    V should cross LEVEL COUNT times in each PERIOD. Group k holds the
    half-periods that start at the k-th crossing of a period, counted from
    the first crossing after START. A missing edge shows as a half-period
    twice as long and a runt as a short one, so both reach min and max.
    """
    t, v = checked_arrays("half_periods", [("time", t), ("value", v)])
    if t.size != v.size:
        raise ValueError("half_periods: time and value differ in length")
    if not (period > 0 and count >= 2 and stop > start):
        raise ValueError("half_periods: period, count or window out of range")
    if start < t[0] or stop > t[-1]:
        raise ValueError("half_periods: window outside the waveform")
    edges = timing.crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < count + 1:
        raise ValueError(f"half_periods: {edges.size} crossings, at least {count + 1} needed")

    step = period / count
    reference = edges[0] - step / 2
    group = np.floor(((edges[:-1] - reference) % period) / step).astype(int)
    spans = np.diff(edges)
    means = np.full(count, np.nan)
    for k in range(count):
        if np.any(group == k):
            means[k] = float(np.mean(spans[group == k]))
    return {"mean": means, "min": float(np.min(spans)), "max": float(np.max(spans)),
            "count": int(spans.size)}
