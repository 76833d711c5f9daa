"""Measurements of the impedance-calibration bench."""

import numpy as np


class MeasureError(ValueError):
    pass


def decisions_at(time, out, instants, supply):
    """The comparator's output at each instant as 0 or 1; a level near mid-supply fails."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("the waveform does not cover every decision")
    levels = np.interp(instants, time, np.asarray(out, dtype=float))
    if np.any(np.abs(levels - supply / 2) < 0.3 * supply):
        raise MeasureError("a decision is not at a logic level")
    return (levels > supply / 2).astype(int)


def threshold(inputs, decisions, band):
    """Input at which a sweep of decisions flips, and the width of the band where it is unsure.

    inputs is one sweep in either direction. The decision must be 0 at the lowest
    input and 1 at the highest. Where the two overlap (a 1 below a 0), the
    threshold is the middle of the overlap, which must be narrower than band.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2:
        raise MeasureError("sweep and decisions differ in length or are too short")
    order = np.argsort(inputs)
    inputs, decisions = inputs[order], decisions[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError("the decision does not go from 0 to 1 across the sweep")
    lowest_one = inputs[decisions == 1].min()
    highest_zero = inputs[decisions == 0].max()
    if highest_zero < lowest_one:
        return (highest_zero + lowest_one) / 2, 0.0
    width = highest_zero - lowest_one
    if width > band:
        raise MeasureError(f"the decisions disagree over {width:.3g} V, more than {band:.3g} V")
    return (highest_zero + lowest_one) / 2, width


def chopped_offset(offset_direct, offset_swapped):
    """Offset left after averaging the two swap states.

    Both offsets are input-referred thresholds with the output unswapped, so the
    comparator's own offset appears with opposite signs and cancels.
    """
    return (offset_direct + offset_swapped) / 2


def pull_up_resistance(supply, v_node, current):
    """Resistance from the supply to a node that sinks CURRENT into its load."""
    if current <= 0:
        raise MeasureError("the pull-up sources no current")
    return (supply - v_node) / current


def pull_down_resistance(supply, v_node, pull_up_ohm):
    """Pull-down resistance from the divider that it forms with a known pull-up."""
    if not 0 < v_node < supply:
        raise MeasureError("the divider node lies outside the supply")
    return pull_up_ohm * v_node / (supply - v_node)


def half_unit_code(conductances, half_conductance, target_ohm):
    """Code to half a unit (as twice the code) whose conductance lies nearest 1 / target_ohm.

    conductances holds the replica's conductance at codes 0, 1, 2 and so on, and
    the half-weight unit adds half_conductance on top of any code.
    """
    conductances = np.asarray(conductances, dtype=float)
    if conductances.size < 2 or np.any(np.diff(conductances) <= 0):
        raise MeasureError("the conductance does not grow with the code")
    if half_conductance <= 0:
        raise MeasureError("the half-weight unit adds no conductance")
    candidates = np.stack([conductances, conductances + half_conductance], axis=1).ravel()
    return int(np.argmin(np.abs(candidates - 1 / target_ohm)))


def bisection_result(moved, span, steps):
    """Thresholds from bisections that started at 0 and moved by span/4, span/8, ... against STEPS decisions.

    A threshold outside +-span/2 leaves its search pinned at an edge of the
    window, which raises.
    """
    moved = np.asarray(moved, dtype=float)
    if moved.size == 0 or not np.all(np.isfinite(moved)):
        raise MeasureError("bisection results are missing or not finite")
    edge = span / 2 * (1 - 2.0 ** (1 - steps))
    outside = np.flatnonzero(np.abs(moved) > edge)
    if outside.size:
        raise MeasureError(f"threshold outside the bisection window for entries {outside.tolist()}")
    return moved
