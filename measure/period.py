"""Every period of a clock over a window, rising edge to rising edge."""

import numpy as np

from measure.signal import checked_arrays


def periods(t, v, vdd, start, stop, least):
    """Each whole period of V that lies between START and STOP.

    A period runs from one rising crossing of vdd/2 to the next. V must
    reach the top quarter of the supply after each rising edge and the
    bottom quarter before the next one, so a runt or a stalled clock
    raises ValueError and is never read as a fast one. At least LEAST
    whole periods must lie in the window.
    """
    t, v = checked_arrays("periods", [("time", t), ("value", v)])
    if t.size != v.size:
        raise ValueError("periods: time and value differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("periods: time does not increase")
    if not (vdd > 0 and stop > start and least >= 1):
        raise ValueError("periods: supply, window or count out of range")
    if start < t[0] or stop > t[-1]:
        raise ValueError("periods: window outside the waveform")

    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    middle = vdd / 2
    above = v >= middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    rises = t[index] + (middle - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    if rises.size < least + 1:
        raise ValueError(f"periods: {rises.size} rising edges in the window, {least + 1} needed")

    for first, second in zip(index[:-1], index[1:]):
        span = v[first + 1:second + 1]
        top = np.argmax(span >= 0.75 * vdd) if np.any(span >= 0.75 * vdd) else None
        if top is None or not np.any(span[top:] <= 0.25 * vdd):
            raise ValueError(f"periods: the clock does not swing rail to rail after {t[first]:.6g} s")
    return np.diff(rises)
