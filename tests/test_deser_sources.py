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


def wrapped(span, period):
    """SPAN folded into half a period either side of zero."""
    return (np.asarray(span) + period / 2) % period - period / 2


def measured(rise_at, fall_at, low=0.05, high=0.62, rise=20e-12, fall=12e-12):
    return {"low": low, "high": high, "rise": rise, "fall": fall, "rise_at": rise_at, "fall_at": fall_at}


@pytest.mark.parametrize("rise_at, fall_at", [(0.0, 58e-12), (66e-12, 4e-12)])
def test_measured_clock_repeats_levels_edges_and_phase(rise_at, fall_at):
    period, edge = deser16.PERIOD, deser16.EDGE
    shape = measured(rise_at, fall_at)
    time = np.arange(0, 6 * period, 0.01e-12)
    wave = evaluate(deser16.tanh_clock(shape, 6 * period), time)
    middle = (shape["low"] + shape["high"]) / 2
    rises = crossings(time, wave, middle, "rise")
    falls = crossings(time, wave, middle, "fall")
    assert wrapped(rises - edge / 2 - rise_at, period) == pytest.approx(np.zeros(rises.size), abs=0.05e-12)
    assert wrapped(falls - edge / 2 - fall_at, period) == pytest.approx(np.zeros(falls.size), abs=0.05e-12)
    assert wave.min() == pytest.approx(shape["low"], abs=2e-3)
    assert wave.max() == pytest.approx(shape["high"], abs=2e-3)
    # no edge is cut off at the start
    assert min(rises[0], falls[0]) > deser16.FIRST_EDGE
    steady = (time > period) & (time < 5 * period)
    ten = crossings(time[steady], wave[steady], shape["low"] + 0.057, "rise")[0]
    ninety = crossings(time[steady], wave[steady], shape["high"] - 0.057, "rise")
    assert ninety[ninety > ten][0] - ten == pytest.approx(shape["rise"], rel=0.03)
    ten = crossings(time[steady], wave[steady], shape["low"] + 0.057, "fall")[0]
    ninety = crossings(time[steady], wave[steady], shape["high"] - 0.057, "fall")
    assert ten - ninety[ninety < ten][-1] == pytest.approx(shape["fall"], rel=0.03)


@pytest.mark.parametrize("rise_at, fall_at", [(0.0, 58e-12), (66e-12, 4e-12)])
def test_pulse_clock_has_the_same_edges(rise_at, fall_at):
    period, edge = deser16.PERIOD, deser16.EDGE
    shape = measured(rise_at, fall_at)
    v1, v2, delay, first, second, width, repeat = (
        float(x) for x in deser16.pulse_clock(shape)[len("pulse("):-1].split())
    assert repeat == pytest.approx(period)
    assert first + second + width + first / 2 + second / 2 > 0
    start_high = v1 > v2
    assert start_high == ((fall_at + edge / 2) % period + period * ((fall_at + edge / 2) <= deser16.FIRST_EDGE)
                          < (rise_at + edge / 2) % period + period * ((rise_at + edge / 2) <= deser16.FIRST_EDGE))
    # the first ramp is centred on the first edge after FIRST_EDGE
    centre = delay + first / 2
    assert centre > deser16.FIRST_EDGE
    assert wrapped(centre - edge / 2 - (fall_at if start_high else rise_at), period) == pytest.approx(0.0, abs=1e-15)
    # the ramps are the 10-90 % times over 0.8
    assert (first, second) == pytest.approx(
        (shape["fall"] / 0.8, shape["rise"] / 0.8) if start_high else (shape["rise"] / 0.8, shape["fall"] / 0.8))
    # the second ramp is centred on the other edge
    other = centre + first / 2 + width + second / 2
    assert wrapped(other - edge / 2 - (rise_at if start_high else fall_at), period) == pytest.approx(0.0, abs=1e-15)


def test_unchanged_levels_leave_no_edge():
    expression = deser16.tanh_stream(np.array([0.0, 100e-12, 200e-12]), np.array([1, 1, 1]), VDD)
    assert "tanh" not in expression
    time = np.linspace(0, 300e-12, 50)
    assert evaluate(expression, time) == pytest.approx(VDD)


def test_phase_of_edges_across_a_period_boundary():
    period = deser16.PERIOD
    mean = deser16.phase([0.5e-12, period - 0.5e-12, 0.3e-12, period - 0.3e-12])
    assert wrapped(mean, period) == pytest.approx(0.0, abs=1e-16)
    assert deser16.phase([10e-12, 12e-12]) == pytest.approx(11e-12)
    assert deser16.phase([period - 1e-12, period + 3e-12]) == pytest.approx(1e-12)
