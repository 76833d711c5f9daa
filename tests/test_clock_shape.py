import numpy as np
import pytest

from measure.clock import MeasureError, clock_shape

PERIOD = 125e-12


def clock(low, high, rise, fall, duty=0.5, cycles=6, step=0.1e-12):
    """Clock with linear 0-100 % edges of RISE and FALL, rising through mid-level at k * PERIOD + 20 ps."""
    t = np.arange(0.0, (cycles + 1) * PERIOD, step)
    phase = (t - 20e-12) % PERIOD
    up = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((phase - duty * PERIOD + fall / 2) / fall, 0, 1)
    wrap = np.clip((phase - PERIOD + rise / 2) / rise, 0, 1)
    return t, low + (high - low) * np.clip(up - down + wrap, 0, 1)


def test_known_clock():
    t, v = clock(0.05, 0.6, 20e-12, 10e-12, duty=0.45)
    shape = clock_shape(t, v, PERIOD)
    assert shape["low"] == pytest.approx(0.05) and shape["high"] == pytest.approx(0.6)
    assert shape["rise"] == pytest.approx(16e-12, abs=0.1e-12)
    assert shape["fall"] == pytest.approx(8e-12, abs=0.1e-12)
    assert np.diff(shape["rises"]) == pytest.approx(PERIOD, abs=0.05e-12)
    assert shape["falls"][0] - shape["rises"][0] == pytest.approx(0.45 * PERIOD, abs=0.1e-12)


@pytest.mark.parametrize("rise, fall", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_rise_and_fall_kept_apart(rise, fall):
    t, v = clock(0.0, 0.7, rise, fall)
    shape = clock_shape(t, v, PERIOD)
    assert shape["rise"] == pytest.approx(0.8 * rise, abs=0.1e-12)
    assert shape["fall"] == pytest.approx(0.8 * fall, abs=0.1e-12)


def test_overshoot_is_not_swing():
    t, v = clock(0.0, 0.7, 10e-12, 10e-12)
    spikes = np.exp(-((t - 20e-12 - 6e-12) % PERIOD) / 2e-12) * (((t - 20e-12 - 6e-12) % PERIOD) < 20e-12)
    shape = clock_shape(t, v + 0.03 * spikes, PERIOD)
    assert shape["high"] == pytest.approx(0.7, abs=1e-3)
    assert shape["low"] == pytest.approx(0.0, abs=1e-3)


def test_half_rate_clock_fails():
    t, v = clock(0.0, 0.7, 10e-12, 10e-12)
    with pytest.raises(MeasureError):
        clock_shape(t, v, PERIOD / 2)


def test_missing_edge_fails():
    t, v = clock(0.0, 0.7, 10e-12, 10e-12)
    v = np.where((t > 2 * PERIOD) & (t < 3 * PERIOD), 0.0, v)
    with pytest.raises(MeasureError):
        clock_shape(t, v, PERIOD)


def test_empty_or_garbled_fails():
    t, v = clock(0.0, 0.7, 10e-12, 10e-12)
    with pytest.raises(MeasureError):
        clock_shape([], [], PERIOD)
    with pytest.raises(MeasureError):
        clock_shape(t, np.where(t > 300e-12, np.nan, v), PERIOD)
    with pytest.raises(MeasureError):
        clock_shape(t, np.full_like(t, 0.35), PERIOD)
    with pytest.raises(MeasureError):
        clock_shape(t[:50], v[:50], PERIOD)
