import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import zcal  # noqa: E402
import zcal_measure as zm  # noqa: E402


# decisions and thresholds

def test_decisions_read_logic_levels():
    time = np.linspace(0, 4e-9, 401)
    out = np.where(time < 2e-9, 0.0, 0.7)
    assert list(zm.decisions_at(time, out, [1e-9, 3e-9], 0.7)) == [0, 1]


def test_decisions_reject_a_level_near_mid_supply_and_a_short_record():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(zm.MeasureError):
        zm.decisions_at(time, np.full_like(time, 0.33), [1e-9], 0.7)
    with pytest.raises(zm.MeasureError):
        zm.decisions_at(time, np.zeros_like(time), [5e-9], 0.7)


def test_threshold_of_a_sweep_in_both_directions():
    inputs = np.arange(-5, 5.5, 0.5) * 1e-3
    decisions = (inputs > 1.2e-3).astype(int)
    assert zm.threshold(inputs, decisions, 2e-3) == pytest.approx((1.25e-3, 0.0))
    assert zm.threshold(inputs[::-1], decisions[::-1], 2e-3) == pytest.approx((1.25e-3, 0.0))
    # a threshold three times larger is told apart
    assert zm.threshold(inputs, (inputs > 3.7e-3).astype(int), 2e-3)[0] == pytest.approx(3.75e-3)


def test_threshold_takes_the_middle_of_a_narrow_unsure_band():
    inputs = np.arange(-5, 5.5, 0.5) * 1e-3
    decisions = (inputs > 1.2e-3).astype(int)
    # a 1 at 0.5 mV and a 0 at 1.5 mV: unsure from 0.5 to 1.5 mV
    decisions[inputs == 0.5e-3] = 1
    decisions[inputs == 1.5e-3] = 0
    value, width = zm.threshold(inputs, decisions, 2e-3)
    assert value == pytest.approx(1.0e-3)
    assert width == pytest.approx(1.0e-3)


def test_threshold_rejects_a_swapped_output_and_a_wide_band():
    inputs = np.arange(-5, 5.5, 0.5) * 1e-3
    with pytest.raises(zm.MeasureError):
        zm.threshold(inputs, (inputs < 1.2e-3).astype(int), 2e-3)
    noisy = (inputs > 1.2e-3).astype(int)
    noisy[1] = 1
    with pytest.raises(zm.MeasureError):
        zm.threshold(inputs, noisy, 2e-3)
    with pytest.raises(zm.MeasureError):
        zm.threshold(inputs, np.zeros_like(inputs, dtype=int), 2e-3)
    with pytest.raises(zm.MeasureError):
        zm.threshold(inputs[:1], np.array([1]), 2e-3)


def test_chopped_offset_cancels_the_comparator_and_keeps_the_rest():
    # 9 mV of own offset that flips with the swap, 1 mV that does not
    assert zm.chopped_offset(1e-3 + 9e-3, 1e-3 - 9e-3) == pytest.approx(1e-3)
    assert zm.chopped_offset(1e-3 - 9e-3, 1e-3 + 9e-3) == pytest.approx(1e-3)


# replica

def test_pull_up_resistance_against_a_200_ohm_reference():
    # 200 ohm from 0.7 V into 200 ohm: 0.35 V and 1.75 mA
    assert zm.pull_up_resistance(0.7, 0.35, 1.75e-3) == pytest.approx(200)
    # 400 ohm into 200 ohm
    assert zm.pull_up_resistance(0.7, 0.7 / 3, 0.7 / 600) == pytest.approx(400)
    with pytest.raises(zm.MeasureError):
        zm.pull_up_resistance(0.7, 0.35, -1.75e-3)


def test_pull_down_resistance_from_the_divider():
    assert zm.pull_down_resistance(0.7, 0.35, 200) == pytest.approx(200)
    assert zm.pull_down_resistance(0.7, 0.7 / 3, 200) == pytest.approx(100)
    with pytest.raises(zm.MeasureError):
        zm.pull_down_resistance(0.7, 0.75, 200)


def test_half_unit_code_rounds_to_the_nearest_half():
    unit = 1 / (200 * 72)
    conductances = (np.arange(128) + 15) * unit
    # 200 ohm sits exactly at code 57, so the answer is 57 and none of its halves
    assert zm.half_unit_code(conductances, unit / 2, 200) == 114
    # a target a quarter unit higher in conductance lands on 57 and a half
    target = 1 / ((72 + 0.4) * unit)
    assert zm.half_unit_code(conductances, unit / 2, target) == 115


def test_half_unit_code_rejects_a_falling_or_flat_replica():
    unit = 1 / (200 * 72)
    with pytest.raises(zm.MeasureError):
        zm.half_unit_code((np.arange(128) + 15)[::-1] * unit, unit / 2, 200)
    with pytest.raises(zm.MeasureError):
        zm.half_unit_code((np.arange(128) + 15) * unit, 0.0, 200)


# stimulus and netlist handling

def test_stair_goes_up_and_comes_back():
    levels = zcal.stair(1e-3, 1e-3, 0.5e-3)
    assert np.allclose(levels, [0, 0.5e-3, 1e-3, 1.5e-3, 2e-3, 2e-3, 1.5e-3, 1e-3, 0.5e-3, 0])


def test_stair_up_only():
    assert np.allclose(zcal.stair(-1e-3, 1e-3, 0.5e-3, both=False), [-2e-3, -1.5e-3, -1e-3, -0.5e-3, 0])


def decide(levels, rising, falling, state=0):
    """An ideal comparator with hysteresis: it flips up above RISING and down below FALLING."""
    decisions = []
    for level in levels:
        state = 1 if level > rising else 0 if level < falling else state
        decisions.append(state)
    return np.array(decisions)


def staged_threshold(rising, falling):
    position, state = 0.0, 0
    for step in range(1, zcal.BISECT_STEPS + 1):
        state = decide([position], rising, falling, state)[0]
        position += zcal.BISECT_SPAN / 2 ** (step + 1) * (-1 if state else 1)
    centre = zm.bisection_result([position], zcal.BISECT_SPAN, zcal.BISECT_STEPS)[0]
    levels = zcal.stair(centre, zcal.FINE_SPAN, zcal.FINE_STEP)
    decisions = decide(levels, rising, falling)
    half = len(levels) // 2
    up, _ = zm.threshold(levels[:half], decisions[:half], 4 * zcal.FINE_STEP)
    down, _ = zm.threshold(levels[half:], decisions[half:], 4 * zcal.FINE_STEP)
    return (up + down) / 2


@pytest.mark.parametrize("offset", [-21.3e-3, -9.7e-3, -0.11e-3, 0.0, 2.99e-3, 13.6e-3, 22.9e-3])
@pytest.mark.parametrize("hysteresis", [0.0, 0.3e-3, 0.6e-3])
def test_staged_search_lands_within_a_fine_step(offset, hysteresis):
    found = staged_threshold(offset + hysteresis / 2, offset - hysteresis / 2)
    assert abs(found - offset) <= zcal.FINE_STEP


def test_staged_search_fails_beyond_the_bisection_window():
    with pytest.raises(zm.MeasureError):
        staged_threshold(30e-3, 30e-3)
    with pytest.raises(zm.MeasureError):
        staged_threshold(-30e-3, -30e-3)


def test_bisection_result_keeps_an_inner_end_and_rejects_a_pinned_one():
    span, steps = 48e-3, 8
    assert zm.bisection_result([-9.7e-3, 0.2e-3], span, steps) == pytest.approx([-9.7e-3, 0.2e-3])
    # every move the same way ends 0.09 mV inside the window's edge
    pinned = span / 2 * (1 - 2.0 ** -steps)
    for moved in (pinned, -pinned):
        with pytest.raises(zm.MeasureError):
            zm.bisection_result([0.0, moved], span, steps)
    with pytest.raises(zm.MeasureError):
        zm.bisection_result([float("nan")], span, steps)
    with pytest.raises(zm.MeasureError):
        zm.bisection_result([], span, steps)


def test_offsets_go_on_every_device_and_rename_the_cell():
    cell = (".subckt zcal_comp inp inn swap clk out vdd vss\n"
            "N1 a b c d nmos_lvt l=20n nfin=4\n"
            "N2 a b c d pmos_lvt l=20n nfin={1}\n"
            "C1 a vss 1f\n.ends")
    text = zcal.with_offsets(cell, 7)
    assert ".subckt zcal_comp_s7 " in text
    assert text.count("delvtrand=") == 2
    assert zcal.with_offsets(cell, 7) == text
    assert zcal.with_offsets(cell, 8) != text


def test_a_device_without_a_fin_count_fails():
    with pytest.raises(zm.MeasureError):
        zcal.with_offsets(".subckt zcal_comp a\nN1 a b c d nmos_lvt l=20n\n.ends", 1)


def test_swept_codes_are_dense_around_the_nominal_code():
    codes = zcal.swept_codes(57)
    assert set(range(49, 66)) <= set(codes)
    assert 0 in codes and 127 in codes and 60 in codes
    assert codes == sorted(codes)


def test_replica_deck_holds_each_code_for_its_window():
    env = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice", "folder": "run"}
    plan = zcal.replica_plan((57, 57))
    for window in (zcal.WINDOW_PS, zcal.SWEEP_WINDOW_PS):
        lines = zcal.replica_deck(env, plan, window).splitlines()
        assert f"tran 5p {len(plan) * window}p" in lines
        # the half unit first switches on in the window after the pull-up sweep
        start = len(zcal.swept_codes(57)) * window
        half = next(line for line in lines if line.startswith("vpu_half "))
        assert half == f"vpu_half pu_half 0 pwl(0 0.0 {start}p 0.0 {start + zcal.EDGE_PS}p 0.7)"
    assert zcal.SWEEP_WINDOW_PS > zcal.WINDOW_PS
