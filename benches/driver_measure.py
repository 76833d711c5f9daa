"""Measurements of the SST driver and termination bench."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def output_impedance(v_first, i_first, v_second, i_second):
    """Two-point dV/dI of an output held at two voltages.

    The currents flow out of the output, so they fall as the forced voltage rises.
    """
    dv = v_second - v_first
    di = i_second - i_first
    if dv == 0 or di == 0:
        raise MeasureError("two-point impedance needs two different points")
    impedance = -dv / di
    if impedance <= 0:
        raise MeasureError(f"output impedance {impedance:.4g} ohm is not positive")
    return impedance


def differential_resistance(vdiff_first, i_first, vdiff_second, i_second):
    """dVdiff/dI for a load, with I the current that flows into its positive input."""
    dv = vdiff_second - vdiff_first
    di = i_second - i_first
    if dv == 0 or di == 0:
        raise MeasureError("two-point resistance needs two different points")
    resistance = dv / di
    if resistance <= 0:
        raise MeasureError(f"load resistance {resistance:.4g} ohm is not positive")
    return resistance


def nearest_code(codes, impedances, target):
    """The code whose impedance lies closest to target; ties go to the lower code."""
    if len(codes) == 0 or len(codes) != len(impedances):
        raise MeasureError("code sweep is empty or uneven")
    best = None
    for code, impedance in sorted(zip(codes, impedances)):
        if not math.isfinite(impedance) or impedance <= 0:
            raise MeasureError(f"code {code}: impedance {impedance}")
        error = abs(impedance - target)
        if best is None or error < best[1]:
            best = (code, error)
    return int(best[0])


def window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if stop <= start:
        raise MeasureError("empty time window")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:.4g} to {stop:.4g} s")
    return (time >= start) & (time <= stop)


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def charge_capacitance(time, current, start, stop, swing):
    """Capacitance from the charge a source delivers over one edge of the given swing."""
    if swing == 0:
        raise MeasureError("zero swing")
    return integral(time, current, start, stop) / swing


def average_power(time, current, supply, start, stop):
    """Mean power that a supply at SUPPLY volts delivers while sourcing CURRENT."""
    return supply * integral(time, current, start, stop) / (stop - start)


def swing_ppd(vdiff_high, vdiff_low):
    """Peak-to-peak differential swing from the two DC states."""
    swing = vdiff_high - vdiff_low
    if swing <= 0:
        raise MeasureError(f"differential swing {swing:.4g} V is not positive")
    return swing


def deemphasis_per_unit(swing_plain, swing_deemph, units):
    """Swing lost for each unit that drives the inverted previous bit."""
    if units <= 0:
        raise MeasureError("no de-emphasis units")
    step = (swing_plain - swing_deemph) / units
    if step <= 0:
        raise MeasureError("de-emphasis did not reduce the swing")
    return step


def worst_group_error(per_unit, group_steps):
    """Largest relative departure of any group's per-unit step from PER_UNIT.

    group_steps maps the group size to the swing that the group alone removes.
    """
    if not group_steps or per_unit <= 0:
        raise MeasureError("no de-emphasis groups")
    return max(abs(loss / size - per_unit) / per_unit for size, loss in group_steps.items())


def settled(time, values, start, stop, tolerance):
    """Mean of the last fifth of [start, stop], which must have settled within tolerance."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    window(time, start, stop)
    tail_start = stop - (stop - start) / 5
    tail = (time >= tail_start) & (time <= stop)
    if np.count_nonzero(tail) < 2:
        raise MeasureError(f"too few points between {tail_start:.4g} and {stop:.4g} s")
    piece = values[tail]
    if piece.max() - piece.min() > tolerance:
        raise MeasureError(f"not settled by {stop:.4g} s: moves {piece.max() - piece.min():.3g}")
    return integral(time, values, tail_start, stop) / (stop - tail_start)
