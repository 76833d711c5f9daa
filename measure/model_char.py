"""Measurements that turn the model bench's ngspice runs into model parameters."""

import math

import numpy as np

from measure.signal import checked_arrays


class MeasureError(ValueError):
    pass


def waveform(what, time, value):
    time, value = checked_arrays(what, [("time", time), ("value", value)])
    if time.size != value.size:
        raise MeasureError(f"{what}: {time.size} times for {value.size} values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return time, value


def conductance_fit(units, ohms):
    """Least-squares line G = g0 + gunit * units through measured impedances, both in mS."""
    units = np.asarray(units, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if units.size < 2 or units.size != ohms.size:
        raise MeasureError("a conductance fit needs at least two codes with one impedance each")
    if np.any(~np.isfinite(ohms)) or np.any(ohms <= 0):
        raise MeasureError("impedances must be positive and finite")
    if np.unique(units).size < 2:
        raise MeasureError("a conductance fit needs two different codes")
    gunit, g0 = np.polyfit(units, 1e3 / ohms, 1)
    return float(g0), float(gunit)


def small_signal_ohm(v_a, i_a, v_b, i_b):
    """Impedance from two forced points, current positive out of the node."""
    if i_a == i_b:
        raise MeasureError("equal currents at both forced points")
    return float(-(v_b - v_a) / (i_b - i_a))


def settled_mean(time, value, start, stop, tail=0.3):
    """Mean over the last TAIL share of the window, where the node has settled."""
    time, value = waveform("settled mean", time, value)
    begin = stop - tail * (stop - start)
    keep = (time >= begin) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"too few points between {begin:.4g} and {stop:.4g} s")
    return float(np.mean(value[keep]))


def pulse_samples(time, value, launch, step, count, baseline_span):
    """Response from LAUNCH on a grid of STEP, less the level held over BASELINE_SPAN before it."""
    time, value = waveform("pulse", time, value)
    if launch - baseline_span < time[0] or launch + step * (count - 1) > time[-1]:
        raise MeasureError("the pulse window leaves the run")
    before = (time >= launch - baseline_span) & (time <= launch)
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline before the pulse")
    baseline = float(np.mean(value[before]))
    grid = launch + step * np.arange(count)
    return np.interp(grid, time, value) - baseline, baseline


def pulse_from_run(run, shift, length, late=0.0):
    """One-bit pulse from the response RUN to LENGTH equal bits, the bits SHIFT samples apart.

    The run's fall is taken as its rise mirrored, LATE samples (a fraction too) after the end of
    the LENGTH bits, so the step response is the run plus the step that far earlier, and the
    pulse is the step's change over one bit. A run that outlasts the record is the step itself.
    """
    run = np.asarray(run, dtype=float)
    if run.ndim != 1 or run.size == 0 or not np.all(np.isfinite(run)):
        raise MeasureError("run response: finite samples are needed")
    if int(shift) != shift or shift < 1 or int(length) != length or length < 1:
        raise MeasureError(f"run response: shift {shift} and length {length} must be whole and positive")
    shift, length = int(shift), int(length)
    delay = shift * length + float(late)
    if not (math.isfinite(delay) and delay >= shift):
        raise MeasureError(f"run response: a fall {late} samples late ends the run before its first bit")
    step = run.copy()
    index = np.arange(run.size, dtype=float)
    for k in range(int(math.ceil(delay)), run.size):
        step[k] += np.interp(k - delay, index[:k], step[:k])
    pulse = step.copy()
    pulse[shift:] -= step[:-shift]
    return pulse


def pulse_from_stream(time, value, bits, first, ui, step, count, start, stop, jumps=None):
    """One-bit pulse on a grid of STEP from the response VALUE to BITS, bit k launched at FIRST + k UI.

    Every sample at FIRST + (n + s STEP / UI) UI between START and STOP is taken as a constant plus
    the sum over the bits of (bit - 1/2) times the pulse at that bit's delay, and the COUNT pulse
    samples are found by least squares. JUMPS, where given, are the shifts (s) of the edges into
    the bits times their change of level, and each takes that much of the slope of the step
    response that the pulse builds (step_slope) off the samples from its bit on, as the model
    does. Every bit that reaches a sample must be known, so START lies at least COUNT steps after
    FIRST and STOP no later than the last bit's launch. Returns the pulse and the rms of what the
    fit leaves.
    """
    time, value = waveform("stream", time, value)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("stream: the bits must be a non-empty run of 0 and 1")
    if bits.all() or not bits.any():
        raise MeasureError("stream: bits of one value give no pulse")
    for name, number in (("first", first), ("ui", ui), ("step", step), ("start", start), ("stop", stop)):
        if isinstance(number, (bool, np.bool_)) or not math.isfinite(float(number)):
            raise MeasureError(f"stream: {name} {number!r} is not a finite number")
    if not (ui > 0 and step > 0):
        raise MeasureError("stream: the UI and the step must be positive")
    phases = ui / step
    if abs(phases - round(phases)) > 1e-6 or round(phases) < 2:
        raise MeasureError(f"stream: the UI is not a whole number of steps ({phases:g})")
    phases = int(round(phases))
    if int(count) != count or count < phases or count % phases:
        raise MeasureError(f"stream: {count} samples are not whole UIs of {phases} steps")
    count = int(count)
    taps = count // phases
    if start < first + count * step or stop > first + (bits.size - 1) * ui or start < time[0] or stop > time[-1]:
        raise MeasureError("stream: the fitted span reaches bits that are not known or leaves the run")
    if jumps is not None:
        jumps = np.asarray(jumps, dtype=float)
        if jumps.shape != bits.shape or not np.all(np.isfinite(jumps)):
            raise MeasureError("stream: one finite jump a bit is needed")

    # sample m sits (m - 16 n) steps after the launch of bit n
    index = np.arange(int(math.ceil((start - first) / step)), int(math.floor((stop - first) / step)) + 1)
    if index.size < 2 * (count + 1):
        raise MeasureError(f"stream: {index.size} samples for {count + 1} unknowns")
    samples = np.interp(first + index * step, time, value)
    matrix = np.zeros((index.size, count + 1))
    matrix[:, -1] = 1.0
    rows = np.arange(index.size)
    levels = bits.astype(float) - 0.5
    for j in range(taps):
        bit = index // phases - j
        matrix[rows, j * phases + index % phases] += levels[bit]
    if jumps is not None:
        # slope of the step response, as step_slope forms it, as a matrix on the pulse samples
        build = np.zeros((count, count))
        for shift in range(0, count, phases):
            build[np.arange(shift, count), np.arange(count - shift)] = 1.0
        slope = np.gradient(build, step, axis=0)
        for n in np.nonzero(jumps)[0]:
            delay = index - n * phases
            reached = (delay >= 0) & (delay < count)
            matrix[rows[reached], :count] -= jumps[n] * slope[delay[reached]]
    solution, _, rank, _ = np.linalg.lstsq(matrix, samples, rcond=None)
    if rank < count + 1:
        raise MeasureError("stream: the bits do not pin down every pulse sample")
    left = matrix @ solution - samples
    return solution[:count], float(np.sqrt(np.mean(left ** 2)))


def edge_response(time, jumps, first, ui, slope, step):
    """Sum over the bits of each edge's JUMPS (s) times SLOPE (per s, every STEP) from its launch at FIRST + k UI."""
    time = np.asarray(time, dtype=float)
    jumps = np.asarray(jumps, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if jumps.ndim != 1 or slope.ndim != 1 or slope.size < 2:
        raise MeasureError("edge response: the jumps and the slope must be 1-D")
    if not (np.all(np.isfinite(jumps)) and np.all(np.isfinite(slope)) and np.all(np.isfinite(time))):
        raise MeasureError("edge response: values that are not finite")
    grid = np.arange(slope.size) * step
    out = np.zeros_like(time)
    for k in np.nonzero(jumps)[0]:
        start = first + k * ui
        near = (time >= start) & (time <= start + grid[-1])
        out[near] += jumps[k] * np.interp(time[near] - start, grid, slope)
    return out


def rising_crossings(time, value, level=0.0):
    """Times at which VALUE rises through LEVEL, interpolated."""
    time, value = waveform("crossings", time, value)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delay_after(sources, events, earliest, latest):
    """Mean delay from each source time to its first event between EARLIEST and LATEST after it."""
    sources = np.asarray(sources, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    delays = []
    for t in sources:
        found = events[(events > t + earliest) & (events <= t + latest)]
        if found.size:
            delays.append(found[0] - t)
    if len(delays) < max(2, sources.size // 2):
        raise MeasureError(f"only {len(delays)} of {sources.size} source edges found an event")
    return float(np.mean(delays))


def flip_offset(offsets, caught):
    """Where a sampler stops catching a new level.

    OFFSETS are step times after the clock's reference edge, CAUGHT whether the decision took
    the new level. An early step is caught and a late one missed. The boundary that explains
    the most decisions is taken, midway between its two offsets, and at most one decision may
    disagree with it, because a step at the instant itself can go either way.
    """
    offsets = np.asarray(offsets, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if offsets.size != caught.size or offsets.size < 3:
        raise MeasureError("offsets and decisions differ in length or are too few")
    order = np.argsort(offsets)
    offsets, caught = offsets[order], caught[order]
    scores = [np.count_nonzero(caught[:k]) + np.count_nonzero(~caught[k:]) for k in range(1, offsets.size)]
    best = int(np.argmax(scores)) + 1
    if scores[best - 1] < offsets.size - 1:
        raise MeasureError(f"the decisions fit no single boundary ({offsets.size - scores[best - 1]} disagree)")
    if not caught[0] or caught[-1]:
        raise MeasureError("the sweep does not bracket the sampling instant")
    return float(0.5 * (offsets[best - 1] + offsets[best]))


def trim_curve(codes, added):
    """Added input voltage at every 6-bit trim word, by linear interpolation between measured codes.

    CODES are signed trim codes (-31 to 31), ADDED the input-referred voltage that each adds.
    Returns 64 values indexed by the sign-magnitude word (sign in bit 5).
    """
    codes = np.asarray(codes, dtype=float)
    added = np.asarray(added, dtype=float)
    if codes.size != added.size or codes.size < 2:
        raise MeasureError("a trim curve needs at least two codes")
    if codes.min() > -31 or codes.max() < 31:
        raise MeasureError("a trim curve must span -31 to 31")
    if np.unique(codes).size != codes.size:
        raise MeasureError("a code was measured twice")
    order = np.argsort(codes)
    curve = np.empty(64)
    for word in range(64):
        signed = -(word & 31) if word & 32 else word & 31
        curve[word] = np.interp(signed, codes[order], added[order])
    return curve


def taps_at(pulse, step, instant, ui, pre, post):
    """Pulse samples at INSTANT + k UI for k = -PRE to POST, zero outside the record."""
    pulse = np.asarray(pulse, dtype=float)
    grid = np.arange(pulse.size) * step
    times = instant + ui * np.arange(-pre, post + 1)
    return np.interp(times, grid, pulse, left=0.0, right=0.0)


def worst_eye_height(taps, cursor):
    """Inner eye height of a symmetric NRZ signal: twice the main tap less every other tap's magnitude.

    TAPS are responses to a unit pulse (0 to 1 of the full swing), so a level of plus or minus a
    half gives plus or minus half of each tap.
    """
    taps = np.asarray(taps, dtype=float)
    others = np.abs(np.delete(taps, cursor)).sum()
    return float(taps[cursor] - others)


def pattern_eye_height(taps, cursor, bits, slopes=None, jumps=None):
    """Inner eye height for a periodic bit pattern: lowest one less highest zero.

    With SLOPES (the step response's slope at the same instants) and JUMPS (each bit's change of
    level times the shift of its edge, in s), every moved edge takes its slope times the shift off.
    """
    taps = np.asarray(taps, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.size < taps.size:
        raise MeasureError("the pattern is shorter than the pulse")
    levels = bits - 0.5
    # circular convolution, so the pattern repeats
    n = bits.size
    index = (np.arange(n)[:, None] - (np.arange(taps.size)[None, :] - cursor)) % n
    values = (levels[index] * taps[None, :]).sum(axis=1)
    if slopes is not None:
        slopes = np.asarray(slopes, dtype=float)
        jumps = np.asarray(jumps, dtype=float)
        if slopes.size != taps.size or jumps.size != n:
            raise MeasureError("pattern eye: one slope a tap and one jump a bit are needed")
        values -= (jumps[index] * slopes[None, :]).sum(axis=1)
    ones = values[bits > 0.5]
    zeros = values[bits < 0.5]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the pattern needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_width(heights, phases):
    """Width of the open region around the best phase, interpolated at zero height."""
    heights = np.asarray(heights, dtype=float)
    phases = np.asarray(phases, dtype=float)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return 0.0
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    if left == 0 or right == heights.size - 1:
        raise MeasureError("the eye is open at the end of the phase sweep")

    def edge(a, b):
        return phases[a] + (phases[b] - phases[a]) * heights[a] / (heights[a] - heights[b])

    return float(edge(right, right + 1) - edge(left, left - 1))


# edge timing of the transmitter against the bits before each edge

EDGE_MEMORY = (2, 3, 4, 5)
EDGE_NAMES = ["edge_rise_ps", "edge_fall_ps"] + [f"edge_same{j}_ps" for j in EDGE_MEMORY]


def edge_terms(bits, n):
    """Regressors of the edge into bit N: rise, fall, and for each bit in EDGE_MEMORY +1 if it equals bit N - 1, else -1."""
    rise = 1.0 if bits[n] > bits[n - 1] else 0.0
    terms = [rise, 1.0 - rise]
    terms += [1.0 if bits[n - j] == bits[n - 1] else -1.0 for j in EDGE_MEMORY]
    return terms


def edge_timing_fit(time, value, ui, start, stop, min_edges=16):
    """Shift of every zero crossing of an NRZ waveform against the bits before it.

    The bit grid is the circular mean of the crossings between START and STOP, and each bit is
    the sign of VALUE in the middle of its slot. Returns (coefficients in s keyed by EDGE_NAMES,
    rms of the measured shifts, rms left after the fit).
    """
    time, value = waveform("edge timing", time, value)
    if not (ui > 0 and stop > start + 8 * ui):
        raise MeasureError("edge timing: the window must hold more than eight bits")
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    index = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) < 0)[0]
    if index.size < min_edges:
        raise MeasureError(f"edge timing: {index.size} crossings, fewer than {min_edges}")
    crossings = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    phase = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui))) / (2 * np.pi) * ui
    first = start + (phase - start) % ui
    slots = int((stop - first) / ui)
    bits = (np.interp(first + (np.arange(slots) + 0.5) * ui, time, value) > 0).astype(int)

    rows, shifts = [], []
    depth = max(EDGE_MEMORY)
    for when in crossings:
        n = int(round((when - first) / ui))
        if n <= depth or n >= slots:
            continue
        if bits[n] == bits[n - 1]:
            raise MeasureError(f"edge timing: a crossing at {when:.4g} s has no change of bit beside it")
        rows.append(edge_terms(bits, n))
        shifts.append(when - (first + n * ui))
    if len(rows) < min_edges:
        raise MeasureError(f"edge timing: {len(rows)} edges with a known history, fewer than {min_edges}")
    rows, shifts = np.array(rows), np.array(shifts)
    if rows[:, 0].sum() < 2 or rows[:, 1].sum() < 2:
        raise MeasureError("edge timing: both rising and falling edges are needed")
    coefficients, *_ = np.linalg.lstsq(rows, shifts, rcond=None)
    left = shifts - rows @ coefficients
    return dict(zip(EDGE_NAMES, (float(c) for c in coefficients))), float(np.std(shifts)), float(np.std(left))


def edge_shifts(bits, coefficients):
    """Shift in s of the edge into each bit, zero where the bit repeats or its history is unknown."""
    bits = np.asarray(bits).astype(int)
    weights = np.array([coefficients[name] for name in EDGE_NAMES], dtype=float)
    out = np.zeros(bits.size)
    for n in range(max(EDGE_MEMORY), bits.size):
        if bits[n] != bits[n - 1]:
            out[n] = float(np.dot(edge_terms(bits, n), weights))
    return out


def step_slope(pulse, step, ui):
    """Time derivative (per s) of the step response built from PULSE, sampled every STEP with UI a whole number of steps."""
    pulse = np.asarray(pulse, dtype=float)
    per_ui = int(round(ui / step))
    if per_ui < 2 or abs(per_ui * step - ui) > 1e-6 * ui:
        raise MeasureError("step_slope: the UI must be a whole number of steps")
    response = np.zeros(pulse.size)
    for shift in range(0, pulse.size, per_ui):
        response[shift:] += pulse[:pulse.size - shift]
    return np.gradient(response, step)
