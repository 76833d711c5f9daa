import numpy as np
import pytest

from measure import timing
from measure.timing import MeasureError


def ramp_wave(times, levels, edge, stop, step=0.1):
    """Piecewise-linear wave: level changes at TIMES with linear edges of EDGE."""
    t = np.arange(0.0, stop, step)
    v = np.full_like(t, float(levels[0]))
    for when, old, new in zip(times, levels[:-1], levels[1:]):
        frac = np.clip((t - when) / edge, 0.0, 1.0)
        v = np.where(t >= when, old + (new - old) * frac, v)
    return t, v


# crossings

def test_crossings_rise_and_fall_times():
    t, v = ramp_wave([10, 30], [0, 1, 0], edge=4, stop=50)
    assert timing.crossings(t, v, 0.5, "rise") == pytest.approx([12.0], abs=0.01)
    assert timing.crossings(t, v, 0.5, "fall") == pytest.approx([32.0], abs=0.01)
    assert len(timing.crossings(t, v, 0.5)) == 2


def test_crossings_rejects_bad_input():
    with pytest.raises(MeasureError):
        timing.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        timing.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        timing.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(MeasureError):
        timing.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")


# transitions and windows

def test_busy_intervals_cover_10_to_90():
    t, v = ramp_wave([10, 30], [0, 1, 0], edge=10, stop=60)
    busy = timing.busy_intervals(t, v, 0.1, 0.9)
    assert len(busy) == 2
    assert busy[0] == pytest.approx((11.0, 19.0), abs=0.01)
    assert busy[1] == pytest.approx((31.0, 39.0), abs=0.01)


def test_busy_intervals_catch_a_glitch():
    t, v = ramp_wave([10, 12], [0, 0.4, 0], edge=2, stop=30)
    busy = timing.busy_intervals(t, v, 0.1, 0.9)
    assert len(busy) == 1
    assert busy[0][0] == pytest.approx(10.5, abs=0.01)


def test_transitions_skip_bumps_and_keep_glitches():
    t, v = ramp_wave([10, 12, 30, 33, 60], [0, 0.3, 0, 0.8, 0, 1], edge=2, stop=90)
    moves = timing.transitions(t, v, 0.1, 0.9)
    assert len(moves) == 2
    assert moves[0][0] == pytest.approx(30.25, abs=0.01)
    assert moves[1] == pytest.approx((60.2, 61.8), abs=0.01)


def test_high_intervals_are_the_overlap():
    t, a = ramp_wave([10, 50], [0, 1, 0], edge=1, stop=100)
    _, b = ramp_wave([30, 70], [0, 1, 0], edge=1, stop=100)
    windows = timing.high_intervals(t, [a, b], 0.5)
    assert len(windows) == 1
    assert windows[0] == pytest.approx((30.5, 50.5), abs=0.01)
    # order of the two phases does not matter
    assert timing.high_intervals(t, [b, a], 0.5)[0] == pytest.approx(windows[0])


def test_window_margins_known_answer():
    windows = [(100.0, 162.5), (350.0, 412.5)]
    busy = [(20.0, 30.0), (250.0, 260.0), (480.0, 490.0)]
    before, after = timing.window_margins(busy, windows)
    assert before == pytest.approx(70.0)    # 100 - 30
    assert after == pytest.approx(67.5)     # 480 - 412.5


def test_window_margins_sides_not_swapped():
    windows = [(100.0, 162.5)]
    early = timing.window_margins([(10.0, 20.0), (300.0, 310.0)], windows)
    late = timing.window_margins([(70.0, 80.0), (170.0, 180.0)], windows)
    assert early == pytest.approx((80.0, 137.5))
    assert late == pytest.approx((20.0, 7.5))


def test_window_margins_worst_in_either_order():
    windows = [(100.0, 160.0), (400.0, 460.0)]
    first_worse = [(0.0, 90.0), (200.0, 210.0), (330.0, 340.0), (600.0, 610.0)]
    second_worse = [(0.0, 40.0), (200.0, 210.0), (330.0, 390.0), (600.0, 610.0)]
    assert timing.window_margins(first_worse, windows)[0] == pytest.approx(10.0)
    assert timing.window_margins(second_worse, windows)[0] == pytest.approx(10.0)
    assert timing.window_margins(first_worse, windows[::-1])[0] == pytest.approx(10.0)


def test_window_margins_overlap_is_negative():
    before, after = timing.window_margins([(0.0, 5.0), (120.0, 130.0), (300.0, 310.0)],
                                          [(100.0, 162.5)])
    assert before < 0 and after < 0


def test_window_margins_fail_without_transitions_or_windows():
    with pytest.raises(MeasureError):
        timing.window_margins([], [(100.0, 162.5)])
    with pytest.raises(MeasureError):
        timing.window_margins([(0.0, 5.0)], [(100.0, 162.5)])
    with pytest.raises(MeasureError):
        timing.window_margins([(0.0, 5.0), (300.0, 310.0)], [(100.0, 162.5)], start=200.0)


# edges

def test_edge_times_20_80():
    t, v = ramp_wave([10, 40], [0, 1, 0], edge=10, stop=80, step=0.05)
    rises, falls = timing.edge_times(t, v, 0.2, 0.8)
    assert rises == pytest.approx([6.0], abs=0.02)
    assert falls == pytest.approx([6.0], abs=0.02)


def test_edge_times_rise_and_fall_not_swapped():
    t, v = ramp_wave([10, 40], [0, 1, 0], edge=10, stop=80, step=0.05)
    _, slow_fall = ramp_wave([40], [1, 0], edge=20, stop=80, step=0.05)
    v = np.where(t >= 40, slow_fall, v)
    rises, falls = timing.edge_times(t, v, 0.2, 0.8)
    assert rises == pytest.approx([6.0], abs=0.02)
    assert falls == pytest.approx([12.0], abs=0.02)


# bit streams

def test_prbs7_period_and_balance():
    bits = timing.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:63], bits[1:64])


def test_prbs7_rejects_zero_seed():
    with pytest.raises(MeasureError):
        timing.prbs7(10, 0)


def test_align_finds_latency_and_counts_errors():
    sent = timing.prbs7(100)
    received = np.concatenate(([1, 0, 1], sent))
    assert timing.align(received, sent, 10) == (0, 100, 3)
    broken = received.copy()
    broken[10] ^= 1
    broken[50] ^= 1
    assert timing.align(broken, sent, 10) == (2, 100, 3)


def test_align_sees_swapped_bits():
    sent = timing.prbs7(64)
    swapped = sent.reshape(-1, 2)[:, ::-1].ravel()
    errors, _, _ = timing.align(swapped, sent, 4)
    assert errors > 10


def test_align_rejects_empty_streams():
    with pytest.raises(MeasureError):
        timing.align([], [1, 0], 4)
    with pytest.raises(MeasureError):
        timing.align([1, 0], [], 4)


def test_sample_bits_threshold_and_range():
    t, v = ramp_wave([10], [-1, 1], edge=2, stop=30)
    assert list(timing.sample_bits(t, v, [5, 20])) == [0, 1]
    with pytest.raises(MeasureError):
        timing.sample_bits(t, v, [40])
    with pytest.raises(MeasureError):
        timing.sample_bits(t, v, [])


# charge

def test_charge_of_an_rc_step():
    # 2 fF charged to 0.7 V through 1 kohm: Q = 1.4 fC
    t = np.linspace(0, 100e-12, 2001)
    current = 0.7 / 1e3 * np.exp(-t / 2e-12)
    assert timing.charge(t, current, 0.0, 100e-12) == pytest.approx(1.4e-15, rel=0.01)
    assert timing.charge(t, -current, 0.0, 100e-12) == pytest.approx(-1.4e-15, rel=0.01)


def test_charge_outside_waveform_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        timing.charge(t, t, 0.5, 2.0)
