"""Clock pulses and word-clock periods after ck_en is raised."""

import numpy as np

from measure.clock import MeasureError, crossings

# a pulse starts where the net leaves the bottom tenth of the supply
PULSE_FLOOR = 0.1

# runt limits, against the supply and the steady pulse width at half supply
RUNT_PEAK = 0.9
RUNT_WIDTH = 0.8


def checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal-length arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def pulses(time, value, vdd, start, stop, low=False):
    """High pulses of VALUE that begin and end inside START to STOP, as (begin, peak, width) rows.

    A pulse runs while the net is above a tenth of the supply; its width is
    the time it spends above half the supply, zero for a bump that never
    gets there. With LOW the net is read upside down, so low pulses are
    returned, their peak counted from the supply down.
    """
    time, value = checked(time, value)
    if not (vdd > 0 and stop > start):
        raise MeasureError("supply or window out of range")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window outside the waveform")
    if low:
        value = vdd - value
    floor = PULSE_FLOOR * vdd
    rises = crossings(time, value, floor, "rise")
    falls = crossings(time, value, floor, "fall")
    found = []
    for begin in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > begin]
        if after.size == 0 or after[0] >= stop:
            continue
        end = after[0]
        inside = (time > begin) & (time < end)
        peak = float(np.max(value[inside])) if np.any(inside) else floor
        half_rises = crossings(time, value, vdd / 2, "rise")
        half_falls = crossings(time, value, vdd / 2, "fall")
        up = half_rises[(half_rises > begin) & (half_rises < end)]
        down = half_falls[(half_falls > begin) & (half_falls < end)]
        if up.size != down.size:
            raise MeasureError(f"a pulse from {begin:.6g} s crosses half the supply unevenly")
        width = float(np.sum(down - up))
        found.append((float(begin), peak, width))
    return np.array(found, dtype=float).reshape(-1, 3)


def runts(found, vdd, steady):
    """Number of pulses in FOUND whose peak is below 0.9 of the supply or whose width is below 0.8 of STEADY."""
    found = np.asarray(found, dtype=float).reshape(-1, 3)
    if not (vdd > 0 and steady > 0):
        raise MeasureError("supply or steady width out of range")
    return int(np.count_nonzero((found[:, 1] < RUNT_PEAK * vdd) | (found[:, 2] < RUNT_WIDTH * steady)))


def word_edges(time, value, vdd, start, stop):
    """Rising and falling crossings of half the supply from START to STOP."""
    time, value = checked(time, value)
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasureError("window outside the waveform")
    rises = crossings(time, value, vdd / 2, "rise")
    falls = crossings(time, value, vdd / 2, "fall")
    return rises[(rises >= start) & (rises < stop)], falls[(falls >= start) & (falls < stop)]


def word_periods(time, value, vdd, start, stop):
    """Every whole period of the word clock from START to STOP, the first fall-to-fall period first.

    The word clock sits high while the dividers are held, so its first edge
    after the release must fall, and the first period runs from that edge to
    the next fall. Periods between rising edges follow. Returns an empty
    array, with the reason, when the window holds no first period or the
    clock rises before it first falls.
    """
    rises, falls = word_edges(time, value, vdd, start, stop)
    if falls.size < 2:
        return np.array([]), f"{falls.size} falling edges of the word clock"
    if rises.size and rises[0] < falls[0]:
        return np.array([]), f"the word clock rises at {rises[0]:.6g} s before its first fall"
    return np.concatenate([np.diff(falls), np.diff(rises)]), ""


def steady_width(widths):
    """Steady pulse width of a clock: the median of its pulse widths at half supply."""
    widths = np.asarray(widths, dtype=float)
    widths = widths[widths > 0]
    if widths.size < 3:
        raise MeasureError("fewer than three whole pulses to set the steady width")
    return float(np.median(widths))


def summary(phases, vdd, nets):
    """Figures over every phase of the sweep.

    PHASES holds one dict a phase, with 'periods' (seconds) and, for each
    net in NETS, its pulses (rows of begin, peak, width). A phase with no
    whole word-clock period is not counted as run.
    """
    if not phases:
        raise MeasureError("no phase was run")
    figures = {}
    run = [p for p in phases if len(p["periods"])]
    if not run:
        raise MeasureError("no phase gave a whole word-clock period")
    periods = np.concatenate([p["periods"] for p in run])
    figures["phases_run"] = len(run)
    figures["word_period_min_ps"] = float(np.min(periods)) * 1e12
    figures["word_period_max_ps"] = float(np.max(periods)) * 1e12
    figures["first_period_min_ps"] = min(float(p["periods"][0]) for p in run) * 1e12
    figures["first_period_max_ps"] = max(float(p["periods"][0]) for p in run) * 1e12
    for net in nets:
        rows = np.concatenate([np.asarray(p[net], dtype=float).reshape(-1, 3) for p in phases])
        if rows.shape[0] == 0:
            raise MeasureError(f"no pulse on {net} in any phase")
        steady = steady_width(rows[:, 2])
        figures[f"{net}_steady_ps"] = steady * 1e12
        figures[f"{net}_narrowest_ps"] = float(np.min(rows[:, 2])) * 1e12
        figures[f"{net}_lowest_peak_mv"] = float(np.min(rows[:, 1])) * 1e3
        figures[f"{net}_runts"] = runts(rows, vdd, steady)
    return figures
