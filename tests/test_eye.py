import struct

import numpy as np
import pytest

from measure.eye import eye, plot_eye
from measure.prbs import prbs7

UI = 62.5e-12


def piecewise(points, extra=3000, seed=1):
    """Breakpoints (t, v) on a non-uniform grid: the corners themselves plus random times."""
    corners_t, corners_v = np.array(points).T
    rng = np.random.default_rng(seed)
    t = np.union1d(corners_t, rng.uniform(corners_t[0], corners_t[-1], extra))
    return t, np.interp(t, corners_t, corners_v)


def nrz(bits, delay, rise, amplitude=0.1, isi=0.0, rise_lag=0.0):
    """NRZ with linear edges, a first post-cursor ISI and rising edges that start RISE_LAG late."""
    signs = 2.0 * np.asarray(bits) - 1.0
    previous = np.concatenate([[-1.0], signs[:-1]])
    levels = amplitude * signs + isi * previous
    level = -amplitude - isi
    points = [(0.0, level)]
    for index, target in enumerate(levels):
        start = delay + index * UI + (rise_lag if target > level else 0.0)
        points += [(start, level), (start + rise, target)]
        level = target
    points.append((delay + (len(levels) + 1) * UI, level))
    return piecewise(points)


def shaped(bits, delay, shape):
    """Return to zero at every UI boundary, each bit drawn as sign * SHAPE (fraction, volts)."""
    points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        start = delay + index * UI
        sign = 1.0 if bit else -1.0
        points.append((start, 0.0))
        points += [(start + fraction * UI, sign * volts) for fraction, volts in shape]
    points.append((delay + len(bits) * UI, 0.0))
    points.append((delay + (len(bits) + 1) * UI, 0.0))
    return piecewise(points)


# height and width

def test_isi_eye_height_width_and_phase():
    # levels 120 and 80 mV, so the inner eye is 160 mV; zero crossings fall
    # 0.5 and 0.6 of the rise time after each boundary, so the width is 1 - 0.1 * rise
    bits = prbs7(300)
    t, v = nrz(bits, delay=7.3 * UI, rise=0.5 * UI, isi=0.02)
    result = eye(t, v, bits, UI)
    assert result["height_v"] == pytest.approx(0.160, abs=1e-9)
    assert result["width_ui"] == pytest.approx(0.95, abs=2e-3)
    assert result["latency_ui"] == 8
    assert result["phase_ui"] == pytest.approx(0.05, abs=1 / 64)


def test_given_latency_matches_search():
    bits = prbs7(300)
    t, v = nrz(bits, delay=7.3 * UI, rise=0.5 * UI, isi=0.02)
    result = eye(t, v, bits, UI, latency_ui=7)
    assert result["latency_ui"] == 7
    assert result["height_v"] == pytest.approx(0.160, abs=1e-9)
    assert result["phase_ui"] == pytest.approx(0.9, abs=1 / 32)
    assert result["width_ui"] == pytest.approx(0.95, abs=2e-3)


@pytest.mark.parametrize("lag", [10e-12, -10e-12])
def test_width_with_late_edges(lag):
    # one edge direction 10 ps late closes the eye by 10 ps at zero volts
    bits = prbs7(300)
    delay = 3 * UI + max(-lag, 0.0)
    t, v = nrz(bits, delay=delay, rise=10e-12, rise_lag=lag)
    result = eye(t, v, bits, UI)
    assert result["width_ui"] == pytest.approx(1 - 10e-12 / UI, abs=2e-3)
    assert result["height_v"] == pytest.approx(0.2, abs=1e-9)


def test_closed_eye_is_negative():
    # levels 120, -20 for ones and 20, -120 for zeros
    bits = prbs7(300)
    t, v = nrz(bits, delay=2.5 * UI, rise=0.2 * UI, amplitude=0.05, isi=0.07)
    result = eye(t, v, bits, UI, latency_ui=2)
    assert result["height_v"] == pytest.approx(-0.04, abs=1e-9)
    assert result["width_ui"] == 0.0


def test_inverted_waveform_is_closed():
    bits = prbs7(300)
    t, v = nrz(bits, delay=2 * UI, rise=0.2 * UI, isi=0.02)
    result = eye(t, -v, bits, UI, latency_ui=2)
    assert result["height_v"] == pytest.approx(-0.24, abs=1e-9)
    assert result["width_ui"] == 0.0


def test_half_swing_halves_height():
    bits = prbs7(300)
    t, v = nrz(bits, delay=2 * UI, rise=0.2 * UI)
    full = eye(t, v, bits, UI)["height_v"]
    half = eye(t, 0.5 * v, bits, UI)["height_v"]
    assert full == pytest.approx(0.2, abs=1e-9)
    assert half == pytest.approx(0.1, abs=1e-9)


# choice of phase and run

@pytest.mark.parametrize("peak", [0.3, 0.7])
def test_best_phase_follows_peak(peak):
    bits = prbs7(300)
    t, v = shaped(bits, 4 * UI, [(peak, 0.1)])
    result = eye(t, v, bits, UI)
    assert result["latency_ui"] == 4
    assert result["phase_ui"] == pytest.approx(peak, abs=1 / 64)
    assert result["height_v"] == pytest.approx(0.2, abs=0.2 / 64 / min(peak, 1 - peak))


@pytest.mark.parametrize("notch, width", [(0.3, 0.7), (0.7, 0.636)])
def test_widest_of_two_openings(notch, width):
    # every 1-bit dips to -50 mV at the notch, which splits the eye in two;
    # the wider part is reported whichever side it is on
    bits = prbs7(300)
    rise, half_notch = 4e-12, 6e-12
    points = [(0.0, -0.1)]
    level = -0.1
    for index, bit in enumerate(bits):
        start = 2 * UI + index * UI
        target = 0.1 if bit else -0.1
        points += [(start, level), (start + rise, target)]
        if bit:
            middle = start + notch * UI
            points += [(middle - half_notch, 0.1), (middle, -0.05), (middle + half_notch, 0.1)]
        level = target
    points.append(((len(bits) + 3) * UI, level))
    t, v = piecewise(points)
    result = eye(t, v, bits, UI, latency_ui=2)
    assert result["width_ui"] == pytest.approx(width, abs=3e-3)


def test_search_not_fooled_by_prbs_period():
    bits = prbs7(400)
    t, v = nrz(bits, delay=5.25 * UI, rise=0.3 * UI)
    result = eye(t, v, bits, UI, max_latency_ui=140)
    assert result["latency_ui"] == 5
    assert result["phase_ui"] == pytest.approx(0.9, abs=1 / 32)


def test_skip_ui_drops_startup():
    # a start-up glitch that closes the eye unless skipped
    bits = prbs7(300)
    t, v = nrz(bits, delay=2 * UI, rise=0.2 * UI)
    glitch = (t > 10 * UI) & (t < 20 * UI)
    v = np.where(glitch, -v, v)
    assert eye(t, v, bits, UI, latency_ui=2)["height_v"] < 0
    assert eye(t, v, bits, UI, latency_ui=2, skip_ui=22)["height_v"] == pytest.approx(0.2, abs=1e-9)


# bad input

def good_waveform():
    bits = prbs7(100)
    t, v = nrz(bits, delay=2 * UI, rise=0.2 * UI)
    return t, v, bits


@pytest.mark.parametrize("change", [
    "t_missing", "v_missing", "bits_missing", "bits_empty", "v_nan", "t_nan", "v_short",
    "t_backwards", "bits_two", "bits_constant", "ui_zero", "truncated"])
def test_bad_input(change):
    t, v, bits = good_waveform()
    ui = UI
    if change == "t_missing":
        t = None
    elif change == "v_missing":
        v = None
    elif change == "bits_missing":
        bits = None
    elif change == "bits_empty":
        bits = []
    elif change == "v_nan":
        v = v.copy()
        v[500] = np.nan
    elif change == "t_nan":
        t = t.copy()
        t[500] = np.nan
    elif change == "v_short":
        v = v[:-1]
    elif change == "t_backwards":
        t = t.copy()
        t[[500, 501]] = t[[501, 500]]
    elif change == "bits_two":
        bits = bits.astype(int)
        bits[10] = 2
    elif change == "bits_constant":
        bits = np.ones_like(bits)
    elif change == "ui_zero":
        ui = 0.0
    elif change == "truncated":
        keep = t < 12 * UI
        t, v = t[keep], v[keep]
    with pytest.raises(ValueError):
        eye(t, v, bits, ui)


def test_latency_beyond_waveform_raises():
    t, v, bits = good_waveform()
    with pytest.raises(ValueError):
        eye(t, v, bits, UI, latency_ui=200)


# plot

def test_plot_is_small_png(tmp_path):
    bits = prbs7(300)
    t, v = nrz(bits, delay=2 * UI, rise=0.3 * UI, isi=0.02)
    path = tmp_path / "eye.png"
    plot_eye(t, v, UI, path, t0=2.75 * UI, skip_ui=4, title="tt, long channel")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (480, 320)
    assert len(data) < 60_000


def test_plot_needs_two_ui(tmp_path):
    t = np.linspace(0, UI, 50)
    with pytest.raises(ValueError):
        plot_eye(t, np.zeros_like(t), UI, tmp_path / "eye.png")
    with pytest.raises(ValueError):
        plot_eye(t, np.full_like(t, np.nan), UI, tmp_path / "eye.png")
