import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sampler_measure as measure  # noqa: E402

VDD = 0.7
PS = 1e-12


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def clock(time, edges, width=62.5 * PS, slope=4 * PS):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += ramp(time, edge - slope / 2, slope, 0, VDD) - ramp(time, edge + width - slope / 2, slope, 0, VDD)
    return wave


# crossings

def test_crossing_rising_and_falling():
    time = np.linspace(0, 100 * PS, 1001)
    up = ramp(time, 20 * PS, 10 * PS, 0, VDD)
    assert measure.crossing(time, up, VDD / 2, 0, True) == pytest.approx(25 * PS, abs=0.01 * PS)
    assert measure.crossing(time, up, VDD / 2, 0, False) is None
    down = VDD - up
    assert measure.crossing(time, down, 0.2 * VDD, 0, False) == pytest.approx(28 * PS, abs=0.01 * PS)


def test_crossing_rejects_garbled_waveform():
    time = np.linspace(0, 1, 10)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, np.ones(9), 0.5, 0, True)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, np.full(10, np.nan), 0.5, 0, True)
    with pytest.raises(measure.MeasureError):
        measure.crossing([], [], 0.5, 0, True)


# decision times

def latch_waves(time, edges, delays, signs, spread=6 * PS):
    """q and qb that swap DELAYS after each edge; qb follows q by SPREAD."""
    q = np.full_like(time, VDD if signs[0] < 0 else 0.0)
    qb = VDD - q
    for edge, delay, sign in zip(edges, delays, signs):
        target = VDD if sign > 0 else 0.0
        start = edge + delay - 5 * PS
        q = np.where(time >= start, q + (target - q) * np.clip((time - start) / (10 * PS), 0, 1), q)
        qb = np.where(time >= start + spread, qb + ((VDD - target) - qb) * np.clip((time - start - spread) / (10 * PS), 0, 1), qb)
    return q, qb


def test_decision_times_known_answer():
    time = np.linspace(0, 400 * PS, 8001)
    edges = [30 * PS, 155 * PS, 280 * PS]
    q, qb = latch_waves(time, edges, [20 * PS, 30 * PS, 40 * PS], [1, -1, 1])
    results = measure.decision_times(time, clock(time, edges), q, qb, VDD, [1, -1, 1])
    latch = [r[1] for r in results]
    # q reaches vdd/2 at the delay, qb 6 ps later
    assert latch == pytest.approx([26 * PS, 36 * PS, 46 * PS], abs=0.1 * PS)
    resolve = [r[0] for r in results]
    assert all(r > l - 6 * PS for r, l in zip(resolve, latch))
    assert resolve[2] - resolve[0] == pytest.approx(20 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("delays", [(20, 45), (45, 20)])
def test_worst_time_in_both_orders(delays):
    time = np.linspace(0, 300 * PS, 6001)
    edges = [30 * PS, 155 * PS]
    q, qb = latch_waves(time, edges, [d * PS for d in delays], [1, -1])
    results = measure.decision_times(time, clock(time, edges), q, qb, VDD, [1, -1])
    resolve, latch = measure.worst_times(results)
    assert latch == pytest.approx(51 * PS, abs=0.1 * PS)


def test_wrong_decision_fails():
    time = np.linspace(0, 300 * PS, 6001)
    edges = [30 * PS, 155 * PS]
    q, qb = latch_waves(time, edges, [20 * PS, 20 * PS], [1, -1])
    with pytest.raises(measure.MeasureError):
        measure.decision_times(time, clock(time, edges), q, qb, VDD, [1, 1])


def test_late_decision_fails():
    time = np.linspace(0, 300 * PS, 6001)
    edges = [30 * PS, 155 * PS]
    # the first decision lands after the second edge
    q, qb = latch_waves(time, edges, [140 * PS, 20 * PS], [1, -1])
    with pytest.raises(measure.MeasureError):
        measure.decision_times(time, clock(time, edges), q, qb, VDD, [1, 0])


def test_counted_misses_take_the_whole_window():
    time = np.linspace(0, 400 * PS, 8001)
    edges = [30 * PS, 155 * PS, 280 * PS]
    # the second decision is wrong and the third comes after the end of the run
    q, qb = latch_waves(time, edges, [20 * PS, 20 * PS, 130 * PS], [1, 1, -1])
    results = measure.decision_times(time, clock(time, edges), q, qb, VDD, [1, -1, -1], count_misses=True)
    assert measure.missed(results) == 2
    assert results[1][:2] == pytest.approx((125 * PS, 125 * PS), abs=0.1 * PS)
    assert results[2][0] == pytest.approx(120 * PS, abs=0.1 * PS)
    assert measure.worst_times(results)[0] == pytest.approx(125 * PS, abs=0.1 * PS)
    assert not results[0][3]


def test_missing_clock_fails():
    time = np.linspace(0, 300 * PS, 6001)
    q, qb = latch_waves(time, [30 * PS], [20 * PS], [1])
    with pytest.raises(measure.MeasureError):
        measure.decision_times(time, np.zeros_like(time), q, qb, VDD, [1])


# threshold searches

def test_search_result_adds_the_move_to_the_guess():
    found = measure.search_result([1.0e-3, -40.0e-3], [0.5e-3, -2.0e-3], 0.016, 8)
    assert found == pytest.approx([1.5e-3, -42.0e-3])


@pytest.mark.parametrize("moved", [7.98e-3, -7.98e-3])
def test_search_pinned_at_either_edge_fails(moved):
    # eight moves of the same sign end 8 mV * (1 - 1/256) away: the threshold lies outside
    with pytest.raises(measure.MeasureError):
        measure.search_result([0.0, 0.0], [0.0, moved], 0.016, 8)


def test_search_result_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.search_result([0.0], [0.0, 0.0], 0.016, 8)
    with pytest.raises(measure.MeasureError):
        measure.search_result([0.0], [np.nan], 0.016, 8)


# trim figures

def trim_sweep(step_positive=1.8e-3, step_negative=1.8e-3, offset=0.0, sign_of_shift=-1):
    codes, thresholds = [], []
    for sign in (0, 1):
        for magnitude in range(32):
            step = step_positive if sign == 0 else step_negative
            shift = magnitude * step * (1 if sign == 0 else -1) * sign_of_shift
            codes.append((sign, magnitude))
            thresholds.append(offset + shift)
    return codes, thresholds


def test_trim_figures_known_answer():
    positive, negative, step, reversals = measure.trim_figures(*trim_sweep(offset=2e-3))
    assert positive == pytest.approx(55.8e-3)
    assert negative == pytest.approx(55.8e-3)
    assert step == pytest.approx(1.8e-3)
    assert reversals == 0


@pytest.mark.parametrize("polarity", [1, -1])
def test_trim_ends_in_both_orders(polarity):
    codes, thresholds = trim_sweep(step_positive=1.5e-3, step_negative=2.0e-3, sign_of_shift=polarity)
    positive, negative, step, _ = measure.trim_figures(codes, thresholds)
    ends = sorted([31 * 1.5e-3, 31 * 2.0e-3])
    if polarity < 0:
        assert (positive, negative) == pytest.approx((ends[1], ends[0]))
    else:
        assert (positive, negative) == pytest.approx((ends[0], ends[1]))
    assert step == pytest.approx(2.0e-3)


def test_trim_step_sees_the_sign_change():
    codes, thresholds = trim_sweep()
    # a sign bit that moves the threshold on its own shows up between -0 and +0
    thresholds = [t + (0.0 if c[0] == 0 else -2.6e-3) for c, t in zip(codes, thresholds)]
    _, _, step, reversals = measure.trim_figures(codes, thresholds)
    assert step == pytest.approx(2.6e-3)
    assert reversals == 1


def test_trim_figures_need_every_code():
    codes, thresholds = trim_sweep()
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(codes[:-1], thresholds[:-1])
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(codes[:-1] + [codes[0]], thresholds)
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(codes, thresholds[:-1] + [np.nan])
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(codes[:-1] + [(2, 3)], thresholds)


# hysteresis

@pytest.mark.parametrize("order", [1, -1])
def test_memory_picks_the_largest_in_both_orders(order):
    after_high = np.array([1.0e-3, -45.0e-3])[::order]
    after_low = np.array([-0.5e-3, -46.0e-3])[::order]
    # mean step 62 mV / 62 = 1 mV
    assert measure.memory_steps(after_high, after_low, 31e-3, 31e-3) == pytest.approx(1.5)


def test_memory_is_a_magnitude_and_rejects_garbage():
    assert measure.memory_steps([-1.0e-3], [1.0e-3], 62e-3, 62e-3) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.memory_steps([1.0e-3], [1.0e-3, 2.0e-3], 31e-3, 31e-3)
    with pytest.raises(measure.MeasureError):
        measure.memory_steps([], [], 31e-3, 31e-3)
    with pytest.raises(measure.MeasureError):
        measure.memory_steps([np.nan], [0.0], 31e-3, 31e-3)
    with pytest.raises(measure.MeasureError):
        measure.memory_steps([0.0], [0.0], 0.0, 0.0)


# sampling instant

def test_flip_time_bracket():
    times = np.array([-10, -5, 0, 5, 10]) * PS
    assert measure.flip_time(times, [True, True, True, False, False]) == pytest.approx((0, 5 * PS))
    with pytest.raises(measure.MeasureError):
        measure.flip_time(times, [True, False, True, False, False])
    with pytest.raises(measure.MeasureError):
        measure.flip_time(times, [False, False, True, True, True])
    with pytest.raises(measure.MeasureError):
        measure.flip_time(times[::-1], [True, True, True, False, False])
