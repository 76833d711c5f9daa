"""Channel figures: insertion loss, Sdd21, pulse response from S21 and its check."""

import numpy as np

PORT_IMPEDANCE = 50.0


def _array(values, name, complex_ok=True):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: not numeric") from exc
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: needs a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: values that are not finite")
    return array


def _ascending(values, name):
    array = _array(values, name, complex_ok=False)
    if array.size > 1 and np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly ascending")
    return array


def loss_db_at(freqs, s21, f):
    """Insertion loss in dB (positive for a loss) at frequency F.

    S21 may be complex or a magnitude. The loss is interpolated linearly
    in dB between the two nearest points.
    """
    freqs = _ascending(freqs, "freqs")
    magnitude = np.abs(_array(s21, "s21"))
    if magnitude.size != freqs.size:
        raise ValueError(f"s21 has {magnitude.size} points for {freqs.size} frequencies")
    if not freqs[0] <= f <= freqs[-1]:
        raise ValueError(f"{f:g} Hz is outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    if np.any(magnitude == 0):
        raise ValueError("s21 is zero somewhere, so its loss is unbounded")
    return float(np.interp(f, freqs, -20.0 * np.log10(magnitude)))


def sdd21(vp_out, vn_out, vs_p, vs_n):
    """Differential S21 from the node voltages of an ac run.

    The port set-up is that of a mixed-mode measurement with 50 ohm
    single-ended ports, so the differential ports are 100 ohm. Each input
    line is driven by a source (vs_p, vs_n, normally +a and -a) behind 50
    ohm, and each output line is loaded by 50 ohm to ground. The incident
    differential wave is (vs_p - vs_n) / 2, which a matched thru would
    deliver unchanged as vp_out - vn_out.
    """
    vp_out = _array(vp_out, "vp_out")
    vn_out = _array(vn_out, "vn_out")
    if vp_out.size != vn_out.size:
        raise ValueError("vp_out and vn_out differ in length")
    drive = np.asarray(vs_p, dtype=complex) - np.asarray(vs_n, dtype=complex)
    if drive.ndim > 1 or (drive.ndim == 1 and drive.size != vp_out.size):
        raise ValueError("the sources do not match the outputs in length")
    if not np.all(np.isfinite(drive)) or np.any(drive == 0):
        raise ValueError("the differential drive is zero or not finite")
    return 2.0 * (vp_out - vn_out) / drive


def pulse_spectrum(freqs, ui, rise=0.0, delay=0.0):
    """Fourier transform of a unit pulse as ngspice's PULSE source makes it.

    The pulse starts at DELAY and ramps for RISE, and it is UI wide at half
    height (pw = ui - rise, tf = rise). RISE = 0 gives the rectangle.
    """
    freqs = np.asarray(freqs, dtype=float)
    centre = delay + (ui + rise) / 2.0
    return (ui * np.sinc(freqs * ui) * np.sinc(freqs * rise)
            * np.exp(-2j * np.pi * freqs * centre))


def pulse_response_from_s21(freqs, s21, ui, dt, rise=0.0, delay=0.0):
    """Response of S21 to a unit pulse, by inverse FFT.

    FREQS must be a uniform grid k*df, and the window 1/df must be longer
    than the response or it folds back on itself. The grid may start at
    DC, whose S21 must then be real. Without the DC point it is taken as
    the real part of a linear extrapolation from the two lowest points.
    Above the last frequency the spectrum is taken as zero, so S21 times
    the pulse spectrum must have died out there. Returns (t, response),
    with t from 0 over the window in steps of 1/(n df), the nearest to DT
    that fits the window a whole number of times.
    """
    freqs = _ascending(freqs, "freqs")
    s21 = _array(s21, "s21")
    if s21.size != freqs.size:
        raise ValueError(f"s21 has {s21.size} points for {freqs.size} frequencies")
    if freqs.size < 2:
        raise ValueError("needs at least two frequencies")
    if ui <= 0 or dt <= 0 or rise < 0 or rise >= ui:
        raise ValueError("needs ui > 0, dt > 0 and 0 <= rise < ui")
    df = freqs[1] - freqs[0]
    if freqs[0] == 0:
        if abs(s21[0].imag) > 1e-9 * max(abs(s21[0]), 1e-30):
            raise ValueError("S21 at DC is not real")
        s21 = s21.copy()
        s21[0] = s21[0].real
        grid = freqs
    else:
        df = freqs[0] if np.isclose(freqs[0], df, rtol=1e-6) else None
        if df is None:
            raise ValueError("without DC the grid must start at its own step")
        grid = np.concatenate(([0.0], freqs))
        s21 = np.concatenate(([(2.0 * s21[0] - s21[1]).real], s21))
    if np.max(np.abs(grid / df - np.arange(grid.size))) > 1e-6:
        raise ValueError("the frequency grid is not uniform")

    window = 1.0 / df
    n = max(int(round(window / dt)), 2 * (grid.size - 1))
    bins = n // 2 + 1
    spectrum = np.zeros(bins, dtype=complex)
    used = min(bins, grid.size)
    spectrum[:used] = s21[:used] * pulse_spectrum(grid[:used], ui, rise, delay)
    response = n * df * np.fft.irfft(spectrum, n)
    return np.arange(n) * window / n, response


def pulse_error_pct(t, transient, t_ref, reference):
    """Largest difference between a transient and a reference, in % of the reference peak.

    The reference is interpolated onto the transient's time points, and
    nothing else is shifted or scaled. Every transient point must lie
    within the reference's time span.
    """
    t = _ascending(t, "t")
    transient = _array(transient, "transient", complex_ok=False)
    t_ref = _ascending(t_ref, "t_ref")
    reference = _array(reference, "reference", complex_ok=False)
    if t.size != transient.size or t_ref.size != reference.size:
        raise ValueError("a time axis and its values differ in length")
    if t[0] < t_ref[0] or t[-1] > t_ref[-1]:
        raise ValueError("the transient reaches outside the reference's time span")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference is zero")
    aligned = np.interp(t, t_ref, reference)
    return float(100.0 * np.max(np.abs(transient - aligned)) / peak)


def cursors(t, response, ui, before=1, after=6):
    """Samples of a pulse response at UI spacing around its peak.

    Returns a dict with 'main' (the peak), 'pre1'.. and 'post1'.., and
    'dc', the sum of the samples over the whole record at that phase
    (the step response's final value when the record holds the whole pulse).
    """
    t = _ascending(t, "t")
    response = _array(response, "response", complex_ok=False)
    if t.size != response.size:
        raise ValueError("t and response differ in length")
    peak_time = t[np.argmax(response)]
    first = -int(np.floor((peak_time - t[0]) / ui))
    last = int(np.floor((t[-1] - peak_time) / ui))
    if -first < before or last < after:
        raise ValueError("the record is too short for the cursors asked for")
    samples = {k: float(np.interp(peak_time + k * ui, t, response)) for k in range(first, last + 1)}
    result = {"main": samples[0], "dc": sum(samples.values())}
    result.update({f"pre{k}": samples[-k] for k in range(1, before + 1)})
    result.update({f"post{k}": samples[k] for k in range(1, after + 1)})
    return result


def worst(figures):
    """Name and value of the largest figure in a dict."""
    if not figures:
        raise ValueError("no figures to pick from")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(v) for v in values.values()):
        raise ValueError("a figure is not finite")
    name = max(values, key=values.get)
    return name, values[name]
