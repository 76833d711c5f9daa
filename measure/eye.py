"""Eye height and width of a lane waveform against its known bits, and an eye plot."""

import math

import numpy as np

from measure.prbs import as_bits
from measure.signal import checked_arrays


def as_waveform(t, v, what="waveform"):
    """Return T and V as float arrays of equal length, T non-decreasing, or raise ValueError."""
    t, v = checked_arrays(what, (("t", t), ("v", v)))
    if t.size != v.size:
        raise ValueError(f"{what}: {t.size} time points for {v.size} values")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{what}: time goes backwards at index {int(np.argmax(np.diff(t) < 0)) + 1}")
    if t[-1] <= t[0]:
        raise ValueError(f"{what}: time does not advance")
    return t, v


def _as_number(value, what, minimum=None, above=None):
    if value is None or isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{what}: expected a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{what}: {number} is not finite")
    if minimum is not None and number < minimum:
        raise ValueError(f"{what}: {number} is below {minimum}")
    if above is not None and number <= above:
        raise ValueError(f"{what}: {number} must be above {above}")
    return number


def _as_int(value, what, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what}: expected an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{what}: {value} is below {minimum}")
    return int(value)


def _plateau_centre(values):
    """Index in the middle of the first run of maximal VALUES."""
    best = np.max(values)
    spread = np.max(values) - np.min(values[np.isfinite(values)])
    good = values >= best - 1e-9 * max(spread, 1e-12)
    first = int(np.argmax(good))
    last = first
    while last + 1 < values.size and good[last + 1]:
        last += 1
    return (first + last) // 2


def _widest_open(taus, margin):
    """Widest run of TAUS with MARGIN > 0, its ends interpolated to the zero crossings."""
    is_open = margin > 0
    widest = 0.0
    index = 0
    while index < taus.size:
        if not is_open[index]:
            index += 1
            continue
        first = index
        while index + 1 < taus.size and is_open[index + 1]:
            index += 1
        last = index
        index += 1

        left = taus[first]
        if first > 0:
            fraction = margin[first - 1] / (margin[first - 1] - margin[first])
            left = taus[first - 1] + fraction * (taus[first] - taus[first - 1])
        right = taus[last]
        if last + 1 < taus.size:
            fraction = margin[last] / (margin[last] - margin[last + 1])
            right = taus[last] + fraction * (taus[last + 1] - taus[last])
        widest = max(widest, right - left)
    return widest


def _search_delay(t, v, bits, ui, start, stop, phases, max_latency, min_bits):
    """Sampling delay of bit 0, in UI, with the best inner eye over latencies 0 to MAX_LATENCY."""
    first_slot = math.ceil(start / ui - 1e-9)
    end_slot = math.floor(stop / ui + 1e-9)
    if max_latency is None:
        max_latency = max((min(bits.size, end_slot) - first_slot) // 2, 0)

    # Every latency is scored on the same UI slots of the waveform, so a
    # latency and that latency plus the pattern period tie exactly and the
    # first maximum keeps the smaller one.
    slots = np.arange(max(max_latency, first_slot), min(bits.size, end_slot))
    if slots.size < min_bits:
        raise ValueError(
            f"eye: {slots.size} UI can be searched for latencies up to {max_latency}, "
            f"fewer than {min_bits} (waveform {t[0]:.4g} to {t[-1]:.4g} s, {bits.size} bits)")
    offsets = np.arange(phases) / phases
    samples = np.interp((slots[:, None] + offsets[None, :]) * ui, t, v)

    heights = np.full((max_latency + 1, phases), -np.inf)
    for latency in range(max_latency + 1):
        ones = bits[slots - latency] == 1
        if ones.all() or not ones.any():
            continue
        heights[latency] = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    if not np.isfinite(heights).any():
        raise ValueError("eye: no latency puts both bit values inside the waveform")

    best = _plateau_centre(heights.ravel())
    return best // phases + offsets[best % phases]


def eye(t, v, bits, ui, latency_ui=None, skip_ui=0, phases=64, max_latency_ui=None, min_bits=16):
    """Inner eye height and zero-crossing eye width of V(T) carrying BITS, one UI each.

    Bit i is best sampled at (latency_ui + phase_ui + i) * ui from t = 0. Returns a dict of
    height_v, phase_ui, width_ui and latency_ui.
    """
    t, v = as_waveform(t, v)
    bits = as_bits(bits)
    ui = _as_number(ui, "ui", above=0.0)
    skip_ui = _as_number(skip_ui, "skip_ui", minimum=0.0)
    phases = _as_int(phases, "phases", minimum=4)
    min_bits = _as_int(min_bits, "min_bits", minimum=2)
    if bits.all() or not bits.any():
        raise ValueError("bits: both values are needed to measure an eye")
    start = max(t[0], skip_ui * ui)
    stop = t[-1]

    # delay search or fixed latency
    steps = np.arange(phases) / phases
    if latency_ui is None:
        if max_latency_ui is not None:
            max_latency_ui = _as_int(max_latency_ui, "max_latency_ui", minimum=0)
        coarse = _search_delay(t, v, bits, ui, start, stop, phases, max_latency_ui, min_bits)
        taus = coarse - 0.5 + steps
        taus = taus[taus >= 0]
    else:
        latency_ui = _as_int(latency_ui, "latency_ui", minimum=0)
        taus = latency_ui + steps

    # The width scan reaches one UI either side of the best phase, so only bits
    # whose samples stay inside the waveform over that whole range are folded.
    # A fixed set keeps every phase judged on the same bits.
    index = np.arange(bits.size)
    inside = ((taus[0] - 1 + index) * ui >= start) & ((taus[-1] + 1 + index) * ui <= stop)
    index = index[inside]
    if index.size < min_bits:
        raise ValueError(
            f"eye: {index.size} bits fall inside the waveform, fewer than {min_bits} "
            f"(waveform {t[0]:.4g} to {t[-1]:.4g} s, {bits.size} bits, ui {ui:.4g} s)")
    ones = bits[index] == 1
    if ones.all() or not ones.any():
        raise ValueError("eye: the bits inside the waveform do not hold both values")

    def levels(delays):
        samples = np.interp((delays[:, None] + index[None, :]) * ui, t, v)
        return samples[:, ones].min(axis=1), samples[:, ~ones].max(axis=1)

    # best sampling phase
    low_one, high_zero = levels(taus)
    heights = low_one - high_zero
    best = _plateau_centre(heights)
    tau = taus[best]

    # width at zero differential
    scan = tau + np.arange(-phases, phases + 1) / phases
    low_one, high_zero = levels(scan)
    width = _widest_open(scan, np.minimum(low_one, -high_zero))

    latency = int(math.floor(tau + 1e-9)) if latency_ui is None else latency_ui
    return {
        "height_v": float(heights[best]),
        "phase_ui": float(tau - latency),
        "width_ui": float(min(width, 1.0)),
        "latency_ui": latency,
    }


def plot_eye(t, v, ui, path, t0=0.0, skip_ui=0, title=""):
    """Write a small PNG of V(T) folded over two UI, T0 in the middle of the plot."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure
    from PIL import Image

    t, v = as_waveform(t, v)
    ui = _as_number(ui, "ui", above=0.0)
    t0 = _as_number(t0, "t0")
    skip_ui = _as_number(skip_ui, "skip_ui", minimum=0.0)
    if path is None:
        raise ValueError("plot_eye: path missing")
    start = max(t[0], skip_ui * ui)

    # two-UI traces
    first = math.ceil((start - (t0 - ui)) / (2 * ui) - 1e-9)
    last = math.floor((t[-1] - (t0 + ui)) / (2 * ui) + 1e-9)
    if last < first:
        raise ValueError("plot_eye: the waveform holds no whole two-UI trace after skip_ui")
    offsets = np.linspace(-ui, ui, 129)
    centres = t0 + 2 * ui * np.arange(first, last + 1)
    traces = np.interp(centres[:, None] + offsets[None, :], t, v)
    x_ps = np.broadcast_to(offsets * 1e12, traces.shape)
    lines = np.stack([x_ps, traces * 1e3], axis=-1)

    figure = Figure(figsize=(4.8, 3.2), dpi=100)
    axes = figure.add_subplot()
    axes.add_collection(LineCollection(lines, colors="tab:blue", linewidths=0.6, alpha=0.35))
    axes.axhline(0.0, color="0.5", linewidth=0.5)
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    span = max(np.max(np.abs(traces)) * 1e3, 1e-3)
    axes.set_ylim(-1.1 * span, 1.1 * span)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential voltage (mV)")
    if title:
        axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    figure.tight_layout()

    # A palette of 64 colours keeps a dense, noisy eye well under 60 kB.
    canvas = FigureCanvasAgg(figure)
    canvas.draw()
    image = Image.fromarray(np.asarray(canvas.buffer_rgba())[:, :, :3])
    image.quantize(colors=64).save(path, format="PNG", optimize=True)
    return path
