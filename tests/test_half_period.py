import numpy as np
import pytest

from measure.half_period import half_periods

UI = 62.5
PERIOD = 4 * UI


def clock(spans, cycles, edge=8.0, step=0.25, first=20.0, swing=(-0.1, 0.1)):
    """Square wave whose half-periods repeat SPANS, with linear edges of EDGE (ps)."""
    spans = np.tile(spans, cycles)
    times = first + np.concatenate([[0.0], np.cumsum(spans)[:-1]])
    t = np.arange(0.0, times[-1] + 50.0, step)
    low, high = swing
    v = np.full_like(t, low)
    level = low
    for n, when in enumerate(times):
        new = high if n % 2 == 0 else low
        frac = np.clip((t - when + edge / 2) / edge, 0.0, 1.0)
        v = np.where(t >= when - edge / 2, level + (new - level) * frac, v)
        level = new
    return t, v


def test_equal_half_periods():
    t, v = clock([UI] * 4, 8)
    result = half_periods(t, v, 0.0, PERIOD, 50.0, t[-1])
    assert result["mean"] == pytest.approx([UI] * 4, abs=0.01)
    assert result["min"] == pytest.approx(UI, abs=0.01)
    assert result["max"] == pytest.approx(UI, abs=0.01)


@pytest.mark.parametrize("spans", [[56.5, 72.5, 48.5, 72.5], [72.5, 48.5, 72.5, 56.5]])
def test_unequal_half_periods_in_both_orders(spans):
    t, v = clock(spans, 8)
    result = half_periods(t, v, 0.0, PERIOD, 10.0, t[-1])
    assert result["min"] == pytest.approx(48.5, abs=0.01)
    assert result["max"] == pytest.approx(72.5, abs=0.01)
    assert sorted(result["mean"]) == pytest.approx(sorted(spans), abs=0.01)
    # group 0 opens at the first crossing in the window
    assert result["mean"][0] == pytest.approx(spans[0], abs=0.01)


def test_level_matters():
    # a single-ended clock measured against the wrong level loses every edge
    t, v = clock([UI] * 4, 8, swing=(0.0, 0.7))
    with pytest.raises(ValueError):
        half_periods(t, v, 1.0, PERIOD, 50.0, t[-1])
    result = half_periods(t, v, 0.35, PERIOD, 50.0, t[-1])
    assert result["max"] == pytest.approx(UI, abs=0.01)


def test_missing_edge_doubles_a_half_period():
    # one pulse never reaches the level, so three half-periods merge
    t, v = clock([UI] * 4, 8)
    runt = (t > 20 + 2 * PERIOD - 5) & (t < 20 + 2 * PERIOD + UI + 5)
    v = np.where(runt, -0.1, v)
    result = half_periods(t, v, 0.0, PERIOD, 10.0, t[-1])
    assert result["max"] == pytest.approx(3 * UI, abs=0.5)


def test_half_rate_clock_fails_the_max():
    t, v = clock([2 * UI] * 4, 4)
    result = half_periods(t, v, 0.0, PERIOD, 10.0, t[-1])
    assert result["min"] == pytest.approx(2 * UI, abs=0.01)


def test_bad_input_fails():
    t, v = clock([UI] * 4, 8)
    with pytest.raises(ValueError):
        half_periods(t[:-1], v, 0.0, PERIOD, 50.0, t[-2])
    with pytest.raises(ValueError):
        half_periods(t, np.where(t > 300, np.nan, v), 0.0, PERIOD, 50.0, t[-1])
    with pytest.raises(ValueError):
        half_periods(t, v, 0.0, PERIOD, 50.0, t[-1] + 100.0)
    with pytest.raises(ValueError):
        half_periods(t, v, 0.0, PERIOD, 50.0, 200.0)
    with pytest.raises(ValueError):
        half_periods(t, v, 0.0, -PERIOD, 50.0, t[-1])
