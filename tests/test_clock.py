import numpy as np
import pytest

from measure.clock import MeasureError, crossings, duty_cycle, flip_time, path_delays

PERIOD = 125e-12


def square(time, delay, high_share, period=PERIOD, edge=10e-12):
    """Trapezoid clock between 0 and 1, rising through 0.5 at delay + k * period."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_share * period) / edge, 0, 1)
    return rise - fall


def test_crossings_of_a_sine():
    time = np.linspace(0, 0.99e-9, 19801)
    value = np.sin(2 * np.pi * 8e9 * time)
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    assert np.allclose(rises, np.arange(8) * PERIOD, atol=1e-14)
    assert np.allclose(falls, (np.arange(8) + 0.5) * PERIOD, atol=1e-14)


def test_crossings_reject_bad_input():
    with pytest.raises(MeasureError):
        crossings([0, 1, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 0], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "up")
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1, 0], 0.5, "rise")


def test_path_delay_of_a_shifted_clock():
    time = np.linspace(0, 2e-9, 40001)
    source = square(time, 20e-12, 0.5)
    delayed = square(time, 51e-12, 0.5)
    delays = path_delays(crossings(time, source, 0.5, "rise"), crossings(time, delayed, 0.5, "rise"), 0.9 * PERIOD)
    assert np.allclose(delays, 31e-12, atol=0.05e-12)


def test_path_delay_takes_the_next_edge_not_the_previous_one():
    delays = path_delays([100e-12], [90e-12, 130e-12], 100e-12)
    assert delays == pytest.approx([30e-12])


def test_path_delay_with_no_follower_fails():
    with pytest.raises(MeasureError):
        path_delays([100e-12], [90e-12, 300e-12], 100e-12)


def test_duty_cycle_tells_high_from_low():
    time = np.linspace(0, 2e-9, 40001)
    assert duty_cycle(time, square(time, 20e-12, 0.4), 0.5) == pytest.approx(0.4, abs=0.002)
    assert duty_cycle(time, 1 - square(time, 20e-12, 0.4), 0.5) == pytest.approx(0.6, abs=0.002)


def test_duty_cycle_needs_two_edges():
    time = np.linspace(0, 100e-12, 101)
    with pytest.raises(MeasureError):
        duty_cycle(time, square(time, 20e-12, 0.5), 0.5)


def test_flip_between_two_offsets():
    offsets = np.arange(0, 20e-12, 1e-12)
    decisions = offsets < 12.5e-12
    assert flip_time(offsets, decisions) == pytest.approx(12.5e-12)
    # order of the sweep does not matter
    assert flip_time(offsets[::-1], decisions[::-1]) == pytest.approx(12.5e-12)


def test_flip_in_the_wrong_sense_fails():
    offsets = np.arange(0, 20e-12, 1e-12)
    with pytest.raises(MeasureError):
        flip_time(offsets, offsets > 12.5e-12)


def test_flip_with_no_change_or_two_changes_fails():
    offsets = np.arange(0, 10e-12, 1e-12)
    with pytest.raises(MeasureError):
        flip_time(offsets, np.ones(10, bool))
    with pytest.raises(MeasureError):
        flip_time(offsets, np.array([1, 1, 0, 1, 0, 0, 0, 0, 0, 0], bool))
    with pytest.raises(MeasureError):
        flip_time(offsets, np.ones(9, bool))
