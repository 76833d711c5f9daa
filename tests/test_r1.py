import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import r1  # noqa: E402

VDD = 0.7


def square(t, period, delay, skip_every=0):
    """Square wave of PERIOD from DELAY, every SKIP_EVERY-th high half missing."""
    since = t - delay
    index = np.floor(since / period)
    high = (since >= 0) & ((since % period) < period / 2)
    if skip_every:
        high &= (index % skip_every) != 0
    return VDD * high.astype(float)


def waves(skip_every=0, offset_mv=0.0, word_period=1e-9):
    t = np.arange(0.0, r1.WORD_WINDOW[1] + 0.2e-9, 0.5e-12)
    centre = np.full_like(t, 0.35)
    return t, {
        "v(xlane.xrx.ck)": square(t, 125e-12, 10e-12),
        "v(xlane.xrx.ckb)": square(t, 125e-12, 72.5e-12, skip_every),
        "v(rclk_word)": square(t, word_period, 0.3e-9),
        "v(rxp)": centre + offset_mv * 1e-3,
        "v(rxn)": centre - 0.5 * offset_mv * 1e-3,
        "v(xlane.xrx.ctd)": centre,
    }


def test_figures_of_a_clean_clock():
    t, data = waves()
    figures = r1.r1_figures(t, data, VDD)
    assert figures["ck_edges"] == 16 and figures["ckb_edges"] == 16
    assert figures["rclk_word_edges"] == 2
    assert figures["input_diff_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ct_mv"] == pytest.approx(350.0)
    assert figures["word_periods"] == 3
    assert figures["word_period_min_ps"] == pytest.approx(1000.0, abs=0.1)
    assert figures["word_period_max_ps"] == pytest.approx(1000.0, abs=0.1)


def test_word_clock_that_drops_edges_fails():
    # a 1.5 ns period still gives two edges in the count window, but too few periods
    t, data = waves(word_period=1.5e-9)
    with pytest.raises(ValueError):
        r1.r1_figures(t, data, VDD)


def test_word_clock_with_an_extra_edge():
    t, data = waves()
    extra = (t > 4.95e-9) & (t < 5.1e-9)
    data["v(rclk_word)"] = np.where(extra, VDD, data["v(rclk_word)"])
    figures = r1.r1_figures(t, data, VDD)
    assert figures["word_period_min_ps"] == pytest.approx(350.0, abs=0.1)
    assert figures["word_period_max_ps"] == pytest.approx(1000.0, abs=0.1)


def test_word_clock_with_one_long_period():
    t, data = waves(word_period=0.8e-9)
    missing = (t > 5.0e-9) & (t < 5.6e-9)
    data["v(rclk_word)"] = np.where(missing, 0.0, data["v(rclk_word)"])
    figures = r1.r1_figures(t, data, VDD)
    assert figures["word_period_min_ps"] == pytest.approx(800.0, abs=0.1)
    assert figures["word_period_max_ps"] == pytest.approx(1600.0, abs=0.1)


def test_too_few_word_periods_fail():
    t, data = waves(word_period=2e-9)
    with pytest.raises(ValueError):
        r1.r1_figures(t, data, VDD)


def test_missing_every_second_edge_of_ckb():
    t, data = waves(skip_every=2)
    figures = r1.r1_figures(t, data, VDD)
    assert figures["ck_edges"] == 16 and figures["ckb_edges"] == 8


def test_input_offsets():
    t, data = waves(offset_mv=2.0)
    figures = r1.r1_figures(t, data, VDD)
    assert figures["input_diff_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["input_to_ct_mv"] == pytest.approx(2.0, rel=1e-6)


def test_too_short_a_run_fails():
    t, data = waves()
    short = t < 0.9e-9
    with pytest.raises(r1.BenchError):
        r1.r1_figures(t[short], {name: wave[short] for name, wave in data.items()}, VDD)
    del data["v(rclk_word)"]
    with pytest.raises(KeyError):
        r1.r1_figures(t, data, VDD)
