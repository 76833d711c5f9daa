import numpy as np
import pytest

from measure.period import periods

VDD = 0.7


def clock(rises, high=0.5e-9, edge=20e-12, stop=None, step=1e-12, low_level=0.0):
    """Clock rising at each of RISES and falling HIGH later, with linear edges of EDGE."""
    stop = stop or rises[-1] + 1.5e-9
    t = np.arange(0.0, stop, step)
    v = np.full_like(t, low_level)
    for rise in rises:
        up = np.clip((t - rise + edge / 2) / edge, 0.0, 1.0)
        down = np.clip((t - rise - high + edge / 2) / edge, 0.0, 1.0)
        v = np.maximum(v, VDD * (up - down))
    return t, v


def test_word_clock_known_answer():
    t, v = clock(1e-9 * np.arange(1, 9) + 0.3e-9)
    found = periods(t, v, VDD, 1e-9, 8.5e-9, 6)
    assert found.size == 7
    assert found == pytest.approx(np.full(7, 1e-9), abs=0.01e-12)


def test_half_rate_clock_reads_twice_the_period():
    t, v = clock(2e-9 * np.arange(1, 6) + 0.3e-9, high=1e-9)
    found = periods(t, v, VDD, 1e-9, 10.5e-9, 3)
    assert found.min() == pytest.approx(2e-9, abs=0.01e-12)
    assert found.max() == pytest.approx(2e-9, abs=0.01e-12)


def test_missing_edge_shows_as_one_long_period():
    rises = list(1e-9 * np.arange(1, 9) + 0.3e-9)
    del rises[4]
    t, v = clock(rises)
    found = periods(t, v, VDD, 1e-9, 8.5e-9, 5)
    assert found.max() == pytest.approx(2e-9, abs=0.01e-12)
    assert found.min() == pytest.approx(1e-9, abs=0.01e-12)


@pytest.mark.parametrize("spans", [[1.0, 1.5, 1.0, 1.5], [1.5, 1.0, 1.5, 1.0]])
def test_unequal_periods_in_both_orders(spans):
    rises = 0.3e-9 + 1e-9 * np.concatenate([[1.0], 1.0 + np.cumsum(spans)])
    t, v = clock(rises)
    found = periods(t, v, VDD, 1e-9, rises[-1] + 0.7e-9, 4)
    assert found.min() == pytest.approx(1e-9, abs=0.01e-12)
    assert found.max() == pytest.approx(1.5e-9, abs=0.01e-12)
    assert found[0] == pytest.approx(spans[0] * 1e-9, abs=0.01e-12)


def test_only_whole_periods_inside_the_window_count():
    t, v = clock(1e-9 * np.arange(1, 9) + 0.3e-9)
    assert periods(t, v, VDD, 3.0e-9, 6.0e-9, 2).size == 2
    with pytest.raises(ValueError):
        periods(t, v, VDD, 3.0e-9, 6.0e-9, 3)


def test_runt_fails():
    # a pulse that crosses mid-supply but never reaches the top quarter
    t, v = clock(1e-9 * np.arange(1, 9) + 0.3e-9)
    runt = (t > 4.2e-9) & (t < 4.28e-9)
    v = np.where(runt, 0.45, v)
    with pytest.raises(ValueError):
        periods(t, v, VDD, 1e-9, 8.5e-9, 6)


def test_clock_stalled_near_mid_supply_fails():
    # every edge crosses mid-supply, but the low level sits at 0.3 V
    t, v = clock(1e-9 * np.arange(1, 9) + 0.3e-9, low_level=0.3)
    with pytest.raises(ValueError):
        periods(t, v, VDD, 1e-9, 8.5e-9, 6)


def test_empty_or_garbled_input_fails():
    t, v = clock(1e-9 * np.arange(1, 9) + 0.3e-9)
    with pytest.raises(ValueError):
        periods([], [], VDD, 1e-9, 8.5e-9, 6)
    with pytest.raises(ValueError):
        periods(t[:-1], v, VDD, 1e-9, 8.5e-9, 6)
    with pytest.raises(ValueError):
        periods(t, np.where(t > 5e-9, np.nan, v), VDD, 1e-9, 8.5e-9, 6)
    with pytest.raises(ValueError):
        periods(t[::-1], v, VDD, 1e-9, 8.5e-9, 6)
    with pytest.raises(ValueError):
        periods(t, v, VDD, 1e-9, t[-1] + 1e-9, 6)
    with pytest.raises(ValueError):
        periods(t, np.zeros_like(t), VDD, 1e-9, 8.5e-9, 1)
