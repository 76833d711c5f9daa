import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_char as ch  # noqa: E402

UI = ch.UI
LAUNCH = 1.5e-9
TIME = np.arange(1.0e-9, 2.0e-9, 0.5e-12)


def pulse(low, high, rise_at, edge=20e-12, width=UI):
    """Trapezoid from LOW to HIGH starting at RISE_AT, falling back after WIDTH."""
    up = np.clip((TIME - rise_at) / edge, 0, 1)
    down = np.clip((TIME - rise_at - width) / edge, 0, 1)
    return low + (high - low) * (up - down)


# short mode, the open far end

def test_short_pulse_below_zero_is_taken_at_half_height():
    diff = pulse(-0.66, -0.03, LAUNCH + 40e-12)
    assert ch.pad_crossing(TIME, diff, LAUNCH, "short") == pytest.approx(LAUNCH + 50e-12, abs=0.2e-12)


def test_short_pulse_crossing_follows_its_own_height():
    # the same edge with twice the height crosses later in absolute time but at the same fraction
    small = ch.pad_crossing(TIME, pulse(-0.66, -0.33, LAUNCH + 40e-12), LAUNCH, "short")
    large = ch.pad_crossing(TIME, pulse(-0.66, 0.0, LAUNCH + 40e-12), LAUNCH, "short")
    assert small == pytest.approx(large, abs=0.2e-12)
    assert small == pytest.approx(LAUNCH + 50e-12, abs=0.2e-12)


def test_short_pulse_at_zero_is_not_taken_at_its_top():
    diff = pulse(-0.66, 0.01, LAUNCH + 40e-12)
    crossing = ch.pad_crossing(TIME, diff, LAUNCH, "short")
    assert crossing < LAUNCH + 52e-12


# long mode, terminated

def test_long_pulse_is_taken_at_zero():
    diff = pulse(-0.3, 0.5, LAUNCH + 40e-12)
    # zero is 3/8 of the way up the 20 ps edge
    assert ch.pad_crossing(TIME, diff, LAUNCH, "long") == pytest.approx(LAUNCH + 47.5e-12, abs=0.2e-12)


# bad pulses

@pytest.mark.parametrize("mode", ["long", "short"])
def test_falling_pulse_fails(mode):
    # its trailing edge rises within the window, which must not pass for the launch edge
    diff = pulse(0.3, -0.3, LAUNCH + 40e-12)
    with pytest.raises(ch.CharacterisationError, match="not below the crossing"):
        ch.pad_crossing(TIME, diff, LAUNCH, mode)


def test_late_pulse_fails():
    diff = pulse(-0.3, 0.3, LAUNCH + 150e-12)
    with pytest.raises(ch.CharacterisationError, match="cross 0 times"):
        ch.pad_crossing(TIME, diff, LAUNCH, "long")


def test_flat_pads_fail():
    with pytest.raises(ch.CharacterisationError):
        ch.pad_crossing(TIME, np.full(TIME.size, -0.66), LAUNCH, "short")


def test_no_samples_after_launch_fail():
    with pytest.raises(ch.CharacterisationError, match="no driver pad samples"):
        ch.pad_crossing(TIME, pulse(-0.66, 0.0, LAUNCH), 3e-9, "short")
