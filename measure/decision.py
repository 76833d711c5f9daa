"""Each sampler's decision instant against the data window, and its output resolve time."""

import math

import numpy as np

from measure.clock import MeasureError, crossings
from measure.prbs import as_bits
from measure.signal import checked_arrays

# A decision counts as made once the output sits in the outer quarter of the
# supply on its new side, as the lane bench reads rxd.
SETTLED = 0.75

SWEEP_STEP = 0.25e-12
MIN_EDGES = 4


def _arrays(what, named_values):
    try:
        return checked_arrays(what, named_values)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def _number(value, what, minimum=None):
    if value is None or isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"{what}: expected a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what}: {number} is not finite")
    if minimum is not None and number < minimum:
        raise MeasureError(f"{what}: {number} is below {minimum}")
    return number


def taken_bits(edges, bits, ui, delay_ui):
    """Index and value of the bit that each clock edge should take.

    Bit i is best sampled at (DELAY_UI + i) * UI, and an edge takes the bit
    whose centre is nearest. Consecutive edges must take bits one fixed step
    apart, so a missing or extra clock edge fails here.
    """
    index = np.rint(np.asarray(edges) / ui - delay_ui).astype(np.int64)
    if index.size < MIN_EDGES:
        raise MeasureError(f"{index.size} clock edges, at least {MIN_EDGES} are needed")
    if index[0] < 0 or index[-1] >= bits.size:
        raise MeasureError(f"the clock edges take bits {index[0]} to {index[-1]}, the pattern holds {bits.size}")
    steps = np.diff(index)
    if steps[0] <= 0 or np.any(steps != steps[0]):
        at = int(np.argmax(steps != steps[0])) + 1
        raise MeasureError(f"clock edge {at} at {edges[at] * 1e9:.4f} ns breaks the step of {steps[0]} bits")
    return index, bits[index]


def _open_runs(offsets, worst):
    """Each run of OFFSETS with WORST > 0, as (early, late) with the ends interpolated to zero."""
    runs = []
    is_open = worst > 0
    index = 0
    while index < offsets.size:
        if not is_open[index]:
            index += 1
            continue
        first = index
        while index + 1 < offsets.size and is_open[index + 1]:
            index += 1
        last = index
        index += 1
        if first == 0 or last == offsets.size - 1:
            raise MeasureError("the data window reaches the end of the offset sweep")
        fraction = worst[first - 1] / (worst[first - 1] - worst[first])
        early = offsets[first - 1] + fraction * (offsets[first] - offsets[first - 1])
        fraction = worst[last] / (worst[last] - worst[last + 1])
        late = offsets[last] + fraction * (offsets[last + 1] - offsets[last])
        runs.append((early, late))
    return runs


def data_window(t, vdiff, edges, expected, threshold, span, step=SWEEP_STEP):
    """Early and late offsets from the clock EDGES between which an ideal slicer takes every EXPECTED bit.

    The slicer reads VDIFF at each edge plus the offset and must see it at
    least THRESHOLD beyond zero on the side of the expected bit. The offset
    is swept from -SPAN to +SPAN in STEP, and the widest open run is kept.
    Returns None when no offset is open.
    """
    offsets = np.arange(-span, span + step / 2, step)
    if edges[0] - span < t[0] or edges[-1] + span > t[-1]:
        raise MeasureError("the offset sweep reaches outside the waveform")
    sign = 2.0 * expected - 1.0
    samples = np.interp(edges[None, :] + offsets[:, None], t, vdiff)
    worst = (sign[None, :] * samples).min(axis=1) - threshold
    runs = _open_runs(offsets, worst)
    if not runs:
        return None
    return max(runs, key=lambda run: run[1] - run[0])


def output_resolve(t, output, edges, expected, vdd):
    """How each decision reached the sampler OUTPUT.

    Decision k is read at clock edge k + 1. A decision that changes the
    output's value (the expected bit differs from the previous one) resolves
    when the output crosses mid-supply toward its new value after edge k,
    and it must do so before edge k + 1.
    """
    reached = np.interp(edges[1:], t, output) / vdd
    reached = np.where(expected[:-1] == 1, reached, 1.0 - reached)
    rises = crossings(t, output, vdd / 2, "rise")
    falls = crossings(t, output, vdd / 2, "fall")

    times, unresolved, levels = [], 0, []
    for k in range(1, edges.size - 1):
        if expected[k] == expected[k - 1]:
            continue
        levels.append(reached[k])
        found = rises if expected[k] == 1 else falls
        found = found[(found > edges[k]) & (found <= edges[k + 1])]
        if found.size:
            times.append(found[0] - edges[k])
        else:
            unresolved += 1
    levels = np.array(levels)
    return {
        "changes": levels.size,
        "resolve": max(times) if times else None,
        "unresolved": unresolved,
        "late": int(np.sum(levels < SETTLED)),
        "lowest": float(levels.min()) if levels.size else None,
        "errors": int(np.sum(reached < 0.5)),
        "decisions": reached.size,
    }


def sampler_figures(t, vdiff, clock, output, lag, bits, ui, delay_ui, vdd, threshold, t_from=0.0,
                    step=SWEEP_STEP):
    """Decision instant, data window, margins and output resolve of one sampler, in seconds."""
    edges = crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges - ui >= max(t_from, t[0])) & (edges + ui <= t[-1])]
    index, expected = taken_bits(edges, bits, ui, delay_ui)
    if expected.all() or not expected.any():
        raise MeasureError("the clock edges take bits of one value only")

    window = data_window(t, vdiff, edges, expected, threshold, ui, step)
    least = np.min((2.0 * expected - 1.0) * np.interp(edges + lag, t, vdiff))
    # where this clock's edge for bit 0 would fall, so any bit-locked instant can be set against it
    bit_zero = float(np.mean(edges - index * ui))
    found = {"edges": edges.size, "first_bit": int(index[0]), "lag": lag, "bit_zero": bit_zero,
             "window": window, "least_input": float(least)}
    found.update(output_resolve(t, output, edges, expected, vdd))
    return found


def decision_figures(t, vdiff, samplers, bits, ui, delay_ui, vdd, threshold, t_from=0.0, step=SWEEP_STEP,
                     model_instant=None):
    """Figures of every sampler, in ps and mV, and the worst of them.

    SAMPLERS holds (clock, output, lag) of each sampler in order, the lag
    from the clock's mid-supply crossing to its decision instant. Bit i of
    BITS is best sampled at (DELAY_UI + i) * UI on VDIFF.

    MODEL_INSTANT, where given, is the time at which the model decides bit 0
    (bit i at MODEL_INSTANT + i * UI). It is set against each sampler's own
    data window centre, beside the sampler's instant, and the difference
    (model later is positive) is that sampler's instant error.
    """
    t, vdiff = _arrays("decision window", (("time", t), ("vdiff", vdiff)))
    if t.size != vdiff.size:
        raise MeasureError(f"{t.size} time points for {vdiff.size} differential values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase")
    try:
        bits = as_bits(bits)
    except ValueError as error:
        raise MeasureError(str(error)) from None
    ui = _number(ui, "ui", minimum=1e-15)
    delay_ui = _number(delay_ui, "delay_ui")
    vdd = _number(vdd, "vdd", minimum=1e-3)
    threshold = _number(threshold, "threshold", minimum=0.0)
    t_from = _number(t_from, "t_from")
    step = _number(step, "step", minimum=1e-15)
    if model_instant is not None:
        model_instant = _number(model_instant, "model instant")
    if not samplers:
        raise MeasureError("no samplers")

    figures = {"threshold_mv": threshold * 1e3}
    margins, resolves, instant_errors = [], [], []
    for n, sampler in enumerate(samplers):
        if sampler is None or len(sampler) != 3:
            raise MeasureError(f"sampler {n}: expected its clock, output and lag")
        clock, output, lag = sampler
        clock, output = _arrays(f"sampler {n}", (("clock", clock), ("output", output)))
        if clock.size != t.size or output.size != t.size:
            raise MeasureError(f"sampler {n}: waveforms of unequal length")
        lag = _number(lag, f"sampler {n} lag")
        if abs(lag) >= ui:
            raise MeasureError(f"sampler {n}: a lag of {lag * 1e12:.3g} ps is a UI or more")
        found = sampler_figures(t, vdiff, clock, output, lag, bits, ui, delay_ui, vdd, threshold, t_from, step)

        name = f"s{n}_"
        figures[name + "edges"] = found["edges"]
        figures[name + "first_bit"] = found["first_bit"]
        figures[name + "lag_ps"] = lag * 1e12
        figures[name + "least_input_mv"] = found["least_input"] * 1e3
        if found["window"] is None:
            figures[name + "window_ps"] = 0.0
        else:
            early, late = found["window"]
            figures[name + "window_early_ps"] = early * 1e12
            figures[name + "window_late_ps"] = late * 1e12
            figures[name + "window_ps"] = (late - early) * 1e12
            figures[name + "instant_from_centre_ps"] = (lag - (early + late) / 2) * 1e12
            figures[name + "margin_early_ps"] = (lag - early) * 1e12
            figures[name + "margin_late_ps"] = (late - lag) * 1e12
            margins += [lag - early, late - lag]
            if model_instant is not None:
                model = model_instant - found["bit_zero"]
                figures[name + "model_from_centre_ps"] = (model - (early + late) / 2) * 1e12
                figures[name + "instant_error_ps"] = (model - lag) * 1e12
                instant_errors.append(model - lag)
        figures[name + "changes"] = found["changes"]
        if found["resolve"] is not None:
            figures[name + "resolve_ps"] = found["resolve"] * 1e12
            resolves.append(found["resolve"])
        figures[name + "unresolved"] = found["unresolved"]
        figures[name + "late"] = found["late"]
        if found["lowest"] is not None:
            figures[name + "lowest_level"] = found["lowest"]
        figures[name + "errors"] = found["errors"]
        figures[name + "decisions"] = found["decisions"]

    # worst over the samplers, each only where every sampler has its figure
    if len(margins) == 2 * len(samplers):
        figures["margin_ps"] = min(margins) * 1e12
    if len(resolves) == len(samplers):
        figures["resolve_ps"] = max(resolves) * 1e12
    if model_instant is not None and len(instant_errors) == len(samplers):
        figures["instant_error_ps"] = max(abs(error) for error in instant_errors) * 1e12
    figures["in_time"] = int(all(figures[f"s{n}_late"] == 0 and figures[f"s{n}_unresolved"] == 0
                                 for n in range(len(samplers))))
    figures["errors"] = sum(figures[f"s{n}_errors"] for n in range(len(samplers)))
    return figures
