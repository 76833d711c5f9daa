import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.clock import MeasureError  # noqa: E402
from measure.release import pulses, runts, summary, word_periods  # noqa: E402

VDD = 0.7
EDGE = 10e-12


def square(time, highs, vdd=VDD):
    """Linear-edged pulses, each (start, end, peak): the ramp midpoints and the top level."""
    value = np.zeros_like(time)
    for start, end, peak in highs:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((end - time) / EDGE + 0.5, 0, 1)
        value += peak * np.minimum(rise, fall)
    return value


def grid(stop):
    return np.linspace(0, stop, int(stop / 0.1e-12) + 1)


def test_pulse_width_peak_and_bump():
    time = grid(600e-12)
    value = square(time, [(100e-12, 162.5e-12, VDD), (300e-12, 330e-12, VDD), (450e-12, 480e-12, 0.3)])
    found = pulses(time, value, VDD, 50e-12, 550e-12)
    assert found.shape == (3, 3)
    assert found[0, 2] == pytest.approx(62.5e-12, abs=0.2e-12)
    assert found[1, 2] == pytest.approx(30e-12, abs=0.2e-12)
    assert found[2, 2] == 0.0
    assert found[0, 1] == pytest.approx(VDD, abs=1e-3)
    assert found[2, 1] == pytest.approx(0.3, abs=1e-3)


def test_pulse_cut_by_window_is_left_out():
    time = grid(400e-12)
    value = square(time, [(100e-12, 162.5e-12, VDD), (300e-12, 362.5e-12, VDD)])
    found = pulses(time, value, VDD, 50e-12, 320e-12)
    assert found.shape == (1, 3)
    assert found[0, 0] < 100e-12


def test_low_pulses_read_upside_down():
    time = grid(300e-12)
    value = VDD - square(time, [(100e-12, 140e-12, VDD)])
    found = pulses(time, value, VDD, 50e-12, 250e-12, low=True)
    assert found.shape == (1, 3)
    assert found[0, 2] == pytest.approx(40e-12, abs=0.2e-12)
    assert pulses(time, value, VDD, 50e-12, 250e-12).shape == (0, 3)


def test_runts_by_peak_and_by_width():
    steady = 62.5e-12
    found = [(0, VDD, 62e-12), (0, 0.62, 62e-12), (0, 0.64, 62e-12), (0, VDD, 49e-12), (0, VDD, 51e-12)]
    # 0.62 V is below 0.9 of 0.7 V, 49 ps is below 0.8 of 62.5 ps
    assert runts(found, VDD, steady) == 2
    assert runts(found, VDD, 2 * steady) == 5


def word_clock(time, falls, rises, start_high=True):
    value = np.full_like(time, VDD if start_high else 0.0)
    for t in falls:
        value -= VDD * np.clip((time - t) / EDGE + 0.5, 0, 1)
    for t in rises:
        value += VDD * np.clip((time - t) / EDGE + 0.5, 0, 1)
    return value


def test_word_periods_first_fall_first():
    time = grid(2.6e-9)
    value = word_clock(time, [0.6e-9, 1.6e-9], [1.1e-9, 2.1e-9])
    periods, reason = word_periods(time, value, VDD, 0.1e-9, 2.55e-9)
    assert reason == ""
    assert periods[0] == pytest.approx(1.0e-9, abs=0.1e-12)
    assert periods.size == 2
    assert periods[1] == pytest.approx(1.0e-9, abs=0.1e-12)


def test_word_periods_short_first_period():
    time = grid(2.0e-9)
    value = word_clock(time, [0.6e-9, 1.475e-9], [1.1e-9])
    periods, _ = word_periods(time, value, VDD, 0.1e-9, 1.9e-9)
    assert periods[0] == pytest.approx(0.875e-9, abs=0.1e-12)


def test_word_clock_that_rises_first_is_not_a_run_phase():
    time = grid(2.6e-9)
    value = word_clock(time, [0.9e-9, 1.9e-9], [0.4e-9, 1.4e-9], start_high=False)
    periods, reason = word_periods(time, value, VDD, 0.1e-9, 2.55e-9)
    assert periods.size == 0
    assert "before its first fall" in reason


def test_word_clock_with_one_fall_is_not_a_run_phase():
    time = grid(1.2e-9)
    value = word_clock(time, [0.6e-9], [1.1e-9])
    periods, reason = word_periods(time, value, VDD, 0.1e-9, 1.15e-9)
    assert periods.size == 0 and "1 falling" in reason


def phase(periods, ck):
    return {"periods": np.array(periods), "ck": np.array(ck)}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_in_both_orders(order):
    steady = [(0, VDD, 62e-12)] * 4
    phases = [phase([1000.2e-12, 1000.0e-12], steady + [(0, 0.5, 0.0)]),
              phase([999.1e-12, 1003.0e-12], steady)][::order]
    figures = summary(phases, VDD, ["ck"])
    assert figures["phases_run"] == 2
    assert figures["word_period_min_ps"] == pytest.approx(999.1)
    assert figures["word_period_max_ps"] == pytest.approx(1003.0)
    assert figures["first_period_min_ps"] == pytest.approx(999.1)
    assert figures["first_period_max_ps"] == pytest.approx(1000.2)
    assert figures["ck_runts"] == 1
    assert figures["ck_narrowest_ps"] == 0.0
    assert figures["ck_steady_ps"] == pytest.approx(62.0)


def test_summary_counts_a_phase_without_period_as_not_run():
    steady = [(0, VDD, 62e-12)] * 4
    figures = summary([phase([1000e-12], steady), phase([], steady)], VDD, ["ck"])
    assert figures["phases_run"] == 1


def test_missing_or_garbled_input_fails():
    time = grid(300e-12)
    value = square(time, [(100e-12, 160e-12, VDD)])
    with pytest.raises(MeasureError):
        pulses(time[:-1], value, VDD, 50e-12, 250e-12)
    garbled = value.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        pulses(time, garbled, VDD, 50e-12, 250e-12)
    with pytest.raises(MeasureError):
        pulses(time, value, VDD, 50e-12, 400e-12)
    with pytest.raises(MeasureError):
        word_periods(time[::-1], value, VDD, 50e-12, 250e-12)
    with pytest.raises(MeasureError):
        summary([], VDD, ["ck"])
    with pytest.raises(MeasureError):
        summary([phase([], [(0, VDD, 62e-12)] * 4)], VDD, ["ck"])
    with pytest.raises(MeasureError):
        summary([phase([1e-9], [])], VDD, ["ck"])


def test_sweep_covers_one_period_in_five_picosecond_steps():
    import release_sweep

    phases = np.sort((release_sweep.releases() - release_sweep.FIRST_RELEASE) % release_sweep.PERIOD)
    assert phases.size * release_sweep.PHASE_STEP == pytest.approx(release_sweep.PERIOD)
    assert np.max(np.diff(phases)) <= 5e-12 + 1e-15
    assert release_sweep.HIGH < release_sweep.SLOT


def test_word_clock_keeps_the_dividers_and_drops_the_demultiplexers():
    import release_sweep

    text = release_sweep.word_clock()
    assert " des_demux2\n" not in text and "Xe1 " not in text
    for name in ("Xdiv4", "Xdiv2", "Xdiv1", "Ngb_n1", "Nq2n2"):
        assert f"\n{name} " in text


def test_word_clock_without_its_last_divider_fails(tmp_path, monkeypatch):
    import release_sweep

    (tmp_path / "spice").mkdir()
    text = (ROOT / "spice" / "deser16.sp").read_text()
    (tmp_path / "spice" / "deser16.sp").write_text(text.replace("Xdiv1 ", "Xdivone "))
    monkeypatch.setattr(release_sweep, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        release_sweep.word_clock()


@pytest.mark.parametrize("falls_first", [True, False])
def test_deser16_clock_gate_is_held_open(falls_first):
    from benches import deser16

    shape = {"rise_at": 100e-12 if falls_first else 40e-12, "fall_at": 40e-12 if falls_first else 100e-12}
    text = deser16.clock_gate({"ckd": shape}, VDD)
    lines = text.splitlines()
    assert lines[0] == (".nodeset v(div_ck)=0.7 v(div_ckb)=0" if falls_first else ".nodeset v(div_ck)=0 v(div_ckb)=0.7")
    devices = [line.split() for line in lines if line.startswith("Ng")]
    assert len(devices) == 8
    assert not any(net in words for words in devices for net in ("sync2", "sl2", "vss"))
    assert ["Ngb_n1", "gb_n", "vdd", "0", "0"] == devices[3][:5]


def test_deser16_clock_gate_missing_fails(tmp_path, monkeypatch):
    from benches import deser16

    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "deser16.sp").write_text("* no gate\n")
    monkeypatch.setattr(deser16, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        deser16.clock_gate({"ckd": {"rise_at": 10e-12, "fall_at": 70e-12}}, VDD)
