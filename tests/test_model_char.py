import numpy as np
import pytest

from measure import model_char as mc


def test_conductance_fit_recovers_line():
    units = np.array([55, 75, 95])
    ohms = 1e3 / (0.5 + 0.25 * units)
    g0, gunit = mc.conductance_fit(units, ohms)
    assert g0 == pytest.approx(0.5, abs=1e-9)
    assert gunit == pytest.approx(0.25, rel=1e-9)


def test_conductance_fit_rejects_bad_input():
    with pytest.raises(mc.MeasureError):
        mc.conductance_fit([55], [50.0])
    with pytest.raises(mc.MeasureError):
        mc.conductance_fit([55, 75], [50.0, -1.0])
    with pytest.raises(mc.MeasureError):
        mc.conductance_fit([55, 55], [50.0, 40.0])


def test_small_signal_ohm_sign():
    # a 50 ohm source at 0.7 V: forcing the node higher draws less current out of it
    def out(v):
        return (0.7 - v) / 50.0
    assert mc.small_signal_ohm(0.5, out(0.5), 0.52, out(0.52)) == pytest.approx(50.0)
    assert mc.small_signal_ohm(0.52, out(0.52), 0.5, out(0.5)) == pytest.approx(50.0)
    with pytest.raises(mc.MeasureError):
        mc.small_signal_ohm(0.5, 1e-3, 0.52, 1e-3)


def test_settled_mean_uses_tail():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time < 0.5e-9, 0.0, 1.0)
    assert mc.settled_mean(time, value, 0, 1e-9) == pytest.approx(1.0)
    with pytest.raises(mc.MeasureError):
        mc.settled_mean(time[:2], value[:2], 0, 1e-9)
    with pytest.raises(ValueError):
        mc.settled_mean(time, value[:-1], 0, 1e-9)


def test_pulse_samples_baseline_and_grid():
    time = np.linspace(0, 2e-9, 2001)
    value = -0.3 + 0.2 * np.exp(-((time - 1e-9) / 50e-12) ** 2)
    samples, baseline = mc.pulse_samples(time, value, 0.5e-9, 10e-12, 100, 0.2e-9)
    assert baseline == pytest.approx(-0.3, abs=1e-6)
    assert np.argmax(samples) == 50
    assert samples.max() == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(mc.MeasureError):
        mc.pulse_samples(time, value, 0.5e-9, 10e-12, 1000, 0.2e-9)


def test_rising_crossings_and_delay():
    time = np.linspace(0, 1e-9, 10001)
    value = np.sin(2 * np.pi * 8e9 * (time - 30e-12))
    rises = mc.rising_crossings(time, value)
    assert rises[0] == pytest.approx(30e-12, abs=0.2e-12)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 125e-12), abs=0.2e-12)
    sources = 125e-12 * np.arange(1, 6)
    # the matching edge is the one a flight time later, not the first one after the source
    assert mc.delay_after(sources, rises, 130e-12, 255e-12) == pytest.approx(155e-12, abs=0.3e-12)
    with pytest.raises(mc.MeasureError):
        mc.delay_after(sources, rises, 200e-12, 201e-12)


def test_flip_offset():
    offsets = np.arange(10.0)
    caught = offsets < 6.2
    assert mc.flip_offset(offsets, caught) == pytest.approx(6.5)
    # one disagreeing decision at the instant is allowed, in either order of the input
    caught_noisy = caught.copy()
    caught_noisy[7] = True
    assert mc.flip_offset(offsets[::-1], caught_noisy[::-1]) == pytest.approx(6.5, abs=1.0)
    with pytest.raises(mc.MeasureError):
        mc.flip_offset(offsets, ~caught)
    with pytest.raises(mc.MeasureError):
        mc.flip_offset(offsets, np.array([True, False] * 5))


def test_trim_curve_sign_magnitude():
    codes = [0, 15, 31, -15, -31]
    added = [3.0, 3.0 + 27.0, 3.0 + 50.0, 3.0 - 27.0, 3.0 - 50.0]
    curve = mc.trim_curve(codes, added)
    assert curve[0] == pytest.approx(3.0)
    assert curve[31] == pytest.approx(53.0)
    assert curve[32 + 31] == pytest.approx(-47.0)
    assert curve[5] == pytest.approx(3.0 + 9.0)
    assert curve[32 + 5] == pytest.approx(3.0 - 9.0)
    # -0 is the same as +0
    assert curve[32] == pytest.approx(curve[0])
    with pytest.raises(mc.MeasureError):
        mc.trim_curve([0, 15], [0.0, 27.0])


def test_taps_at():
    pulse = np.zeros(100)
    pulse[40] = 1.0
    taps = mc.taps_at(pulse, 1.0, 40.0, 10.0, 2, 3)
    assert list(taps) == [0, 0, 1, 0, 0, 0]
    taps = mc.taps_at(pulse, 1.0, 60.0, 10.0, 2, 3)
    assert list(taps) == [1, 0, 0, 0, 0, 0]


def test_eye_heights():
    taps = np.array([0.02, 0.3, 0.05, -0.01])
    assert mc.worst_eye_height(taps, 1) == pytest.approx(0.3 - 0.08)
    assert mc.worst_eye_height(taps, 2) == pytest.approx(0.05 - 0.33)
    # an alternating pattern puts every neighbour against the cursor
    bits = np.array([0, 1] * 8)
    height = mc.pattern_eye_height(np.array([0.1, 0.4, 0.1]), 1, bits)
    assert height == pytest.approx(0.4 - 0.2)
    with pytest.raises(mc.MeasureError):
        mc.pattern_eye_height(taps, 1, np.ones(8))


def test_eye_width():
    phases = np.arange(-10.0, 11.0)
    heights = 1.0 - (phases / 5.0) ** 2
    assert mc.eye_width(heights, phases) == pytest.approx(10.0, abs=0.5)
    assert mc.eye_width(-np.ones(21), phases) == 0.0
    with pytest.raises(mc.MeasureError):
        mc.eye_width(np.ones(21), phases)


def test_timing_margin():
    phases = np.arange(-20.0, 21.0)
    # open from -10 to +6 around the sampling instant at zero
    heights = np.where(phases < 0, 1 - (phases / 10.0) ** 2, 1 - (phases / 6.0) ** 2)
    assert mc.timing_margin(heights, phases, 0.0, 7.0) == pytest.approx(16.0, abs=0.3)
    jitter = 7.0 * np.hypot(0.5, 0.5)
    assert mc.timing_margin(heights, phases, 0.5, 7.0) == pytest.approx(16.0 - 2 * jitter, abs=0.3)
    assert mc.timing_margin(heights[::-1], phases, 0.5, 7.0) == pytest.approx(16.0 - 2 * jitter, abs=0.3)
    with pytest.raises(mc.MeasureError):
        mc.timing_margin(-heights, phases, 0.5, 7.0)
