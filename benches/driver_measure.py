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


def conductance_line(code_first, z_first, code_second, z_second):
    """Conductance against code through two measured codes, as a function of the code."""
    if code_first == code_second:
        raise MeasureError("the conductance line needs two different codes")
    if min(z_first, z_second) <= 0:
        raise MeasureError("impedance is not positive")
    slope = (1 / z_second - 1 / z_first) / (code_second - code_first)
    if slope <= 0:
        raise MeasureError("the conductance does not grow with the code")
    return lambda code: 1 / z_first + slope * (code - code_first)


def crossings(time, values, level, rising):
    """Interpolated times at which VALUES crosses LEVEL upwards (or downwards)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def break_before_make(time, pull_up_gate, pull_down_gate, supply, fraction, pairing=20e-12):
    """Time from one output device turning off to the other turning on, every edge.

    The pmos conducts while its gate is below (1 - fraction) of the supply and the
    nmos while its gate is above fraction of it. A rising pad pairs each pmos
    turn-on with the nearest nmos turn-off, a falling pad each nmos turn-on with
    the nearest pmos turn-off. A negative margin means both conducted at once.
    """
    if not 0 < fraction < 0.5:
        raise MeasureError("the threshold fraction must lie between 0 and 0.5")
    pu_on = crossings(time, pull_up_gate, (1 - fraction) * supply, rising=False)
    pu_off = crossings(time, pull_up_gate, (1 - fraction) * supply, rising=True)
    pd_on = crossings(time, pull_down_gate, fraction * supply, rising=True)
    pd_off = crossings(time, pull_down_gate, fraction * supply, rising=False)
    time = np.asarray(time, dtype=float)
    first, last = time[0] + pairing, time[-1] - pairing
    margins = {}
    for edge, turn_on, turn_off in (("rise", pu_on, pd_off), ("fall", pd_on, pu_off)):
        # events near either end of the record may have their partner outside it
        values = []
        for moment in turn_on[(turn_on >= first) & (turn_on <= last)]:
            if turn_off.size == 0 or np.min(np.abs(turn_off - moment)) > pairing:
                raise MeasureError(f"{edge}: no turn-off within {pairing:.3g} s of a turn-on at {moment:.4g} s")
            values.append(float(moment - turn_off[np.argmin(np.abs(turn_off - moment))]))
        for moment in turn_off[(turn_off >= first) & (turn_off <= last)]:
            if turn_on.size == 0 or np.min(np.abs(turn_on - moment)) > pairing:
                raise MeasureError(f"{edge}: no turn-on within {pairing:.3g} s of a turn-off at {moment:.4g} s")
        margins[edge] = values
    return margins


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
