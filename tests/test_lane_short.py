import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import model  # noqa: E402
from measure import energy  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_short"


# mode settings

def test_term_en_follows_the_mode():
    assert lane.static_inputs((57, 57))["term_en"] == 1
    assert lane.static_inputs((57, 57), mode="long")["term_en"] == 1
    short = lane.static_inputs((57, 57), (3, 39), 0, mode="short")
    assert short["term_en"] == 0 and short["dm_en"] == 1 and short["cdm_en"] == 1
    assert all(short[f"deemph{k}"] == 0 for k in range(4))
    with pytest.raises(ValueError):
        lane.static_inputs((57, 57), mode="medium")


def deck(mode, term_mode=None):
    sent = lane.prbs.prbs7(32)
    inputs = lane.static_inputs((57, 57), (2, 7), mode=term_mode or mode)
    return lane.write_deck("header.spice", "cells.spice", [], 1e-9, sent, np.array([0.5e-9, 1.5e-9]), inputs,
                           0.5e-9, start="uic", mode=mode)


def test_short_deck_takes_the_short_channel_and_leaves_the_aggressors_open():
    text = deck("short")
    assert "channel_short.sp" in text and "channel_long" not in text
    channels = [line for line in text.splitlines() if line.startswith("Xch")]
    assert len(channels) == 2 and all(line.endswith(" channel_short") for line in channels)
    assert "Rs_term_en 0 term_en" in text
    assert "Rterm_a" not in text and "agg_cm" not in text
    assert text.count("Cpad_a") == 16
    assert "PRBS7 over the short channel, short mode" in text.splitlines()[0]


def test_long_deck_keeps_the_terminated_aggressors():
    text = deck("long")
    assert "channel_long.sp" in text and "channel_short" not in text
    assert "Rs_term_en hi term_en" in text
    assert text.count("Rterm_a") == 8 and "Vagg_cm agg_cm 0 {vdd/2}" in text


def test_short_mode_steps_at_most_1_ps_at_ff_and_2_ps_elsewhere():
    assert lane.step_limit("short", "ff") == 1e-12
    assert lane.step_limit("short", "tt") == 2e-12
    assert lane.step_limit("short", "ss") == 2e-12
    assert lane.step_limit("long", "ff") == 2e-12


def test_deck_takes_its_step_limit():
    sent = lane.prbs.prbs7(32)
    inputs = lane.static_inputs((57, 57), (2, 7), mode="short")
    tran = {}
    for step in (1e-12, 2e-12):
        text = lane.write_deck("header.spice", "cells.spice", [], 1e-9, sent, np.array([0.5e-9, 1.5e-9]), inputs,
                               0.5e-9, start="uic", mode="short", step=step)
        tran[step] = next(line for line in text.splitlines() if line.startswith(".tran"))
    assert tran[1e-12] == ".tran 1p 1.000000e-09 0 1e-12 uic"
    assert tran[2e-12] == ".tran 1p 1.000000e-09 0 2e-12 uic"


def test_deck_refuses_a_term_en_of_the_other_mode():
    with pytest.raises(ValueError, match="term_en"):
        deck("short", term_mode="long")
    with pytest.raises(ValueError, match="term_en"):
        deck("long", term_mode="short")
    with pytest.raises(ValueError, match="mode"):
        deck("medium", term_mode="long")


def test_each_die_has_its_own_supply_sources():
    text = deck("short")
    for name in lane.SUPPLIES:
        assert f"V{name[1:]} {name} 0 {{vdd}}" in text
        assert f"i({name})" in text
    assert "Vdd vdd 0" not in text
    # benches that build their own circuit keep the one pair of supplies
    assert "Vdd vdd 0 {vdd}" in "\n".join(lane.common_lines("h", "c", []))


# model inputs of each mode

FOUND = {"pu_code": 58, "pd_code": 57, "trim0": 2, "trim1": 7, "seeds": [1, 2], "deemph": 4,
         "eye_height_mv": 229.0, "eye_width_ui": 0.74,
         "pu_code_short": 59, "pd_code_short": 56, "trim0_short": 3, "trim1_short": 39, "deemph_short": 0,
         "eye_height_mv_short": 610.0, "eye_width_ui_short": 0.9}


def test_mode_inputs_pick_the_settings_of_the_mode():
    short = lane.mode_inputs(FOUND, "short")
    assert short == {"pu_code": 59, "pd_code": 56, "trim0": 3, "trim1": 39, "deemph": 0,
                     "eye_height_mv": 610.0, "eye_width_ui": 0.9, "seeds": [1, 2]}
    long = lane.mode_inputs(FOUND, "long")
    assert long["pu_code"] == 58 and long["trim1"] == 7 and long["deemph"] == 4 and long["eye_width_ui"] == 0.74


def test_mode_inputs_fail_without_the_short_keys():
    found = dict(FOUND)
    del found["deemph_short"]
    with pytest.raises(KeyError):
        lane.mode_inputs(found, "short")


def test_settings_pick_the_registers_of_each_mode():
    values = model.parse_results((CASES / "model_run.log").read_text())
    assert model.settings(values, "short") == ((59, 56), (3, 39), 0)
    assert model.settings(values, "long") == ((58, 57), (2, 7), 4)


@pytest.mark.parametrize("log_name, message", [
    ("model_run_missing.log", "trim1_short"),
    ("model_run_garbled.log", "trim0_short"),
])
def test_settings_fail_on_a_missing_or_garbled_short_result(log_name, message):
    values = model.parse_results((CASES / log_name).read_text())
    with pytest.raises(model.BenchError, match=message):
        model.settings(values, "short")


def test_a_result_printed_twice_fails():
    with pytest.raises(model.BenchError, match="twice"):
        model.parse_results((CASES / "model_run_twice.log").read_text())


def test_lane_inputs_train_the_lanes_own_mode(monkeypatch, tmp_path):
    calls = []

    def run_model(env, log, only=None):
        calls.append(only)
        return {"params": tmp_path / "model.params", "mode": only, "codes": (59, 56), "trims": (3, 39),
                "deemph": 0, "eye": {"eye_prbs7_mvppd": 659.0, "eye_prbs7_ui": 0.9}, "figures": {}}

    monkeypatch.setattr(model, "run_model", run_model)
    monkeypatch.setattr(model.characterisation, "environment", lambda folder: {"folder": folder})
    found = model.lane_inputs(tmp_path, log=lambda line: None, mode="short")
    assert calls == ["short"]
    assert found["mode"] == "short" and (found["pu_code"], found["pd_code"]) == (59, 56)
    assert (found["trim0"], found["trim1"], found["deemph"]) == (3, 39, 0)
    assert found["eye_height_mv"] == 659.0 and found["eye_width_ui"] == 0.9
    assert set(lane.RUN_KEYS) <= set(found)


def test_mode_inputs_of_a_one_mode_run_refuse_the_other_mode():
    found = dict(lane.mode_inputs(FOUND, "short"), mode="short")
    assert lane.mode_inputs(found, "short")["pu_code"] == 59
    with pytest.raises(lane.BenchError, match="short mode, not long"):
        lane.mode_inputs(found, "long")


# receive pad extremes

def pad_waves():
    t = np.linspace(0.0, 10e-9, 10001)
    rxp = np.full_like(t, 0.35)
    rxn = np.full_like(t, 0.35)
    rxp[7000] = 0.82
    rxn[4000] = -0.06
    rxn[500] = 1.5
    return t, rxp, rxn


def test_pad_extremes_of_a_known_signal():
    t, rxp, rxn = pad_waves()
    found = lane.pad_extremes(t, {"rxp": rxp, "rxn": rxn}, 0.7, 1e-9)
    assert found["above_vdd_v"] == pytest.approx(0.12)
    assert found["below_vss_v"] == pytest.approx(-0.06)
    assert (found["highest_on"], found["lowest_on"]) == ("rxp", "rxn")
    assert found["highest_at"] == pytest.approx(7e-9) and found["lowest_at"] == pytest.approx(4e-9)


def test_pad_extremes_in_both_orders():
    t, rxp, rxn = pad_waves()
    found = lane.pad_extremes(t, {"rxp": rxn, "rxn": rxp}, 0.7, 1e-9)
    assert (found["highest_on"], found["lowest_on"]) == ("rxn", "rxp")
    assert found["above_vdd_v"] == pytest.approx(0.12) and found["below_vss_v"] == pytest.approx(-0.06)


def test_pad_extremes_count_from_t_from():
    t, rxp, rxn = pad_waves()
    found = lane.pad_extremes(t, {"rxp": rxp, "rxn": rxn}, 0.7)
    assert found["above_vdd_v"] == pytest.approx(0.8) and found["highest_on"] == "rxn"


def test_pad_extremes_inside_the_rails_are_negative_above_vdd_and_positive_below_vss():
    t = np.linspace(0.0, 1e-9, 101)
    found = lane.pad_extremes(t, {"rxp": 0.35 + 0.2 * np.sin(2e10 * t)}, 0.7)
    assert found["above_vdd_v"] == pytest.approx(-0.15, abs=1e-3)
    assert found["below_vss_v"] == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("pads, t_from", [
    ({}, 0.0),
    ({"rxp": np.full(11, 0.3), "rxn": np.full(10, 0.3)}, 0.0),
    ({"rxp": np.array([0.3] * 5 + [np.nan] + [0.3] * 5)}, 0.0),
    ({"rxp": np.full(11, 0.3)}, 2e-9),
])
def test_pad_extremes_fail_on_missing_or_garbled_input(pads, t_from):
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        lane.pad_extremes(t, pads, 0.7, t_from)


# energy split by block

def split_sources(currents, t):
    """Sources of the lane's energy figure, each at the bench's weight, with constant CURRENTS in A."""
    full = np.full_like(t, 0.7)
    return [(name, lane.WEIGHTS.get(name, 1.0), full, np.full_like(t, current)) for name, current in currents.items()]


CURRENTS = dict({"vdd_tx": 4e-3, "vddc_tx": 8e-3, "vdd_rx": 2e-3, "vddc_rx": 0.8e-3, "static": 1e-6},
                **{f"ck{k}": 0.1e-3 for k in range(4)}, **{f"txd{k}": 2e-6 for k in range(16)})


def test_block_split_of_known_currents():
    t = np.linspace(0.0, 10e-9, 101)
    power = energy.energy_per_bit_pj(t, split_sources(CURRENTS, t), 16e9, 1e-9, 9e-9)
    split = energy.block_split(power, lane.BLOCKS, 16e9)
    assert split["ser_driver"] == pytest.approx(0.7 * 4e-3 / 16e9 * 1e12)
    assert split["rx_data"] == pytest.approx(0.7 * 2e-3 / 16e9 * 1e12)
    assert split["clock_tx"] == pytest.approx(0.7 * 8e-3 / 8 / 16e9 * 1e12)
    assert split["clock_rx"] == pytest.approx(0.7 * 0.8e-3 / 8 / 16e9 * 1e12)
    inputs = 0.7 * (1e-6 + 4 * 0.1e-3 + 16 * 2e-6) / 16e9 * 1e12
    assert split["inputs"] == pytest.approx(inputs)
    assert sum(split.values()) == pytest.approx(power["total_pj"])


def test_block_split_swapped_supplies_move_between_blocks():
    t = np.linspace(0.0, 10e-9, 101)
    swapped = dict(CURRENTS, vdd_tx=CURRENTS["vdd_rx"], vdd_rx=CURRENTS["vdd_tx"])
    power = energy.energy_per_bit_pj(t, split_sources(swapped, t), 16e9, 1e-9, 9e-9)
    split = energy.block_split(power, lane.BLOCKS, 16e9)
    assert split["rx_data"] == pytest.approx(2 * split["ser_driver"])


@pytest.mark.parametrize("blocks, message", [
    ({"a": ["x"]}, "y in no block"),
    ({"a": ["x", "y"], "b": ["y"]}, "both"),
    ({"a": ["x", "y", "z"]}, "not a source"),
    ({"a": ["x", "y"], "b": []}, "no sources"),
    ({}, "no blocks"),
])
def test_block_split_fails_unless_every_source_is_in_one_block(blocks, message):
    power = {"total_pj": 0.1, "x": 1.0, "y": 0.6}
    with pytest.raises(ValueError, match=message):
        energy.block_split(power, blocks, 16e9)


def test_block_split_fails_on_a_garbled_power():
    with pytest.raises(ValueError):
        energy.block_split({"total_pj": 0.1, "x": float("nan")}, {"a": ["x"]}, 16e9)
    with pytest.raises(ValueError):
        energy.block_split({"total_pj": 0.1, "x": 1.0}, {"a": ["x"]}, 0)


# settling in each mode

def test_short_mode_judges_the_pads_in_place_of_the_cut_off_data_tap():
    drifts = {"ctd": 1.13e-3, "ctc": -0.06e-3, "pads": 0.2e-3}
    assert lane.unsettled(0.001, drifts, "short") is None
    reason = lane.unsettled(0.001, drifts, "long")
    assert "ctd drifts by 1.130 mV" in reason
    assert "pads drifts by -2.000 mV" in lane.unsettled(0.001, dict(drifts, pads=-2e-3), "short")
    assert "ctc drifts" in lane.unsettled(0.001, dict(drifts, ctc=1.5e-3), "short")


def test_settling_fails_on_an_energy_spread_in_either_mode():
    drifts = {"ctd": 0.0, "ctc": 0.0, "pads": 0.0}
    for mode in ("long", "short"):
        assert "3.00 %" in lane.unsettled(0.03, drifts, mode)
        assert lane.unsettled(0.019, drifts, mode) is None


@pytest.mark.parametrize("drifts", [
    {"ctd": 0.0, "ctc": 0.0},
    {"ctc": 0.0, "pads": float("nan")},
])
def test_settling_fails_on_a_missing_or_garbled_level(drifts):
    with pytest.raises(ValueError):
        lane.unsettled(0.001, drifts, "short")
