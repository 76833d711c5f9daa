import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deser16  # noqa: E402
from measure.clock import crossings  # noqa: E402

VDD = 0.7


def evaluate(expression, time):
    """Value of a B-source expression of TIME, with the '? :' form read as numpy's where."""
    text = expression.replace("\n+ ", "")
    names = {"time": time, "tanh": np.tanh, "sin": np.sin}
    if "?" in text:
        condition, rest = text.split("?", 1)
        high, low = rest.split(":", 1)
        return np.where(eval(condition, names), eval(high, names), eval(low, names))
    return eval(text, names) * np.ones_like(time)


def test_stream_levels_and_edges():
    times = np.array([0.0, 100e-12, 200e-12, 300e-12, 400e-12])
    levels = np.array([1, 0, 0, 1, 0])
    time = np.arange(0, 500e-12, 0.05e-12)
    wave = evaluate(deser16.tanh_stream(times, levels, VDD), time)
    for start, stop, level in ((0, 80e-12, 1), (130e-12, 270e-12, 0), (330e-12, 380e-12, 1), (430e-12, 500e-12, 0)):
        inside = (time > start) & (time < stop)
        assert np.max(np.abs(wave[inside] - level * VDD)) < 2e-3
    assert crossings(time, wave, VDD / 2, "fall") == pytest.approx([100e-12, 400e-12], abs=0.05e-12)
    assert crossings(time, wave, VDD / 2, "rise") == pytest.approx([300e-12], abs=0.05e-12)


def test_stream_edge_keeps_the_ramp_time():
    time = np.arange(0, 200e-12, 0.01e-12)
    wave = evaluate(deser16.tanh_stream(np.array([0.0, 100e-12]), np.array([0, 1]), VDD), time)
    ten = crossings(time, wave, 0.1 * VDD, "rise")[0]
    ninety = crossings(time, wave, 0.9 * VDD, "rise")[0]
    assert ninety - ten == pytest.approx(0.8 * deser16.DATA_EDGE, rel=0.02)


def test_clock_starts_high_and_rises_on_the_slot_edges():
    period, edge = deser16.PERIOD, deser16.EDGE
    time = np.arange(0, 4 * period, 0.01e-12)
    wave = evaluate(deser16.tanh_clock(VDD), time)
    assert wave[0] == pytest.approx(VDD)
    assert np.max(np.abs(np.diff(wave))) < 0.01
    rises = crossings(time, wave, VDD / 2, "rise")
    falls = crossings(time, wave, VDD / 2, "fall")
    assert rises == pytest.approx(np.arange(1, 4) * period + edge / 2, abs=0.05e-12)
    assert falls == pytest.approx(np.arange(0, 4) * period + edge / 2 + period / 2, abs=0.05e-12)
    ten = crossings(time, wave, 0.1 * VDD, "rise")[0]
    ninety = crossings(time, wave, 0.9 * VDD, "rise")[0]
    assert ninety - ten == pytest.approx(0.8 * edge, rel=0.05)


def test_unchanged_levels_leave_no_edge():
    expression = deser16.tanh_stream(np.array([0.0, 100e-12, 200e-12]), np.array([1, 1, 1]), VDD)
    assert "tanh" not in expression
    time = np.linspace(0, 300e-12, 50)
    assert evaluate(expression, time) == pytest.approx(VDD)
