import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import launch  # noqa: E402

UI = 62.5e-12


def nrz(bits, first, ui=UI, step=0.5e-12, edge=10e-12):
    t = np.arange(0.0, first + (len(bits) + 1) * ui, step)
    levels = np.concatenate([[bits[0]], bits, [bits[-1]]]) - 0.5
    position = (t - first) / ui
    index = np.clip(np.floor(position).astype(int) + 1, 0, len(levels) - 1)
    v = levels[index]
    # linear edges, centred on each boundary
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            near = np.abs(t - (first + k * ui)) < edge / 2
            v[near] = (bits[k - 1] - 0.5) + (bits[k] - bits[k - 1]) * ((t[near] - (first + k * ui)) / edge + 0.5)
    return t, v


BITS = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0])


def test_boundary_found_near_the_guess():
    t, v = nrz(BITS, 100e-12)
    assert launch.bit_boundary(t, v, UI, 300e-12) == pytest.approx(100e-12 + 3 * UI, abs=0.3e-12)
    assert launch.bit_boundary(t, v, UI, 95e-12) == pytest.approx(100e-12, abs=0.3e-12)


def test_boundary_follows_a_late_stream_and_not_its_sign():
    t, v = nrz(BITS, 120e-12)
    found = launch.bit_boundary(t, v, UI, 120e-12)
    assert found == pytest.approx(120e-12, abs=0.3e-12)
    assert launch.bit_boundary(t, -v, UI, 120e-12) == pytest.approx(found, abs=1e-15)


def test_start_drops_earlier_crossings():
    bits = np.concatenate([BITS, BITS])
    t, early = nrz(bits, 100e-12)
    t_late, late = nrz(bits, 120e-12)
    late = np.interp(t, t_late, late)
    split = 100e-12 + 20 * UI
    v = np.where(t < split, early, late)
    assert launch.bit_boundary(t, v, UI, 100e-12 + 30 * UI, start=split + UI) == pytest.approx(
        120e-12 + 30 * UI, abs=0.3e-12)
    assert launch.bit_boundary(t, v, UI, 100e-12, start=None) != pytest.approx(100e-12, abs=1e-12)


def test_too_few_crossings_or_bad_input_fail():
    t, v = nrz(np.array([0, 1, 1, 1, 1, 1]), 100e-12)
    with pytest.raises(ValueError, match="crossings"):
        launch.bit_boundary(t, v, UI, 100e-12)
    t, v = nrz(BITS, 100e-12)
    with pytest.raises(ValueError):
        launch.bit_boundary(t, v[:-3], UI, 100e-12)
    with pytest.raises(ValueError):
        launch.bit_boundary(t, v, 0.0, 100e-12)
    with pytest.raises(ValueError):
        launch.bit_boundary(t, np.where(t > 1e-9, np.nan, v), UI, 100e-12)
