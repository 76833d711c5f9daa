import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import driver  # noqa: E402
import driver_measure as dm  # noqa: E402


# impedance

def test_output_impedance_of_a_50_ohm_source():
    # 0.7 V behind 50 ohm, held at 0.515 and 0.535 V
    current = lambda v: (0.7 - v) / 50
    assert dm.output_impedance(0.515, current(0.515), 0.535, current(0.535)) == pytest.approx(50)
    assert dm.output_impedance(0.535, current(0.535), 0.515, current(0.515)) == pytest.approx(50)


def test_output_impedance_tells_25_from_50_ohm():
    current = lambda v: (0.7 - v) / 25
    assert dm.output_impedance(0.5, current(0.5), 0.52, current(0.52)) == pytest.approx(25)


def test_output_impedance_of_a_pull_down():
    # sinking: the outward current is negative and grows in magnitude with the voltage
    current = lambda v: -v / 50
    assert dm.output_impedance(0.165, current(0.165), 0.185, current(0.185)) == pytest.approx(50)


def test_output_impedance_rejects_a_swapped_current_sign():
    current = lambda v: (v - 0.7) / 50
    with pytest.raises(dm.MeasureError):
        dm.output_impedance(0.5, current(0.5), 0.52, current(0.52))


def test_output_impedance_needs_two_points():
    with pytest.raises(dm.MeasureError):
        dm.output_impedance(0.5, 1e-3, 0.5, 1e-3)


def test_differential_resistance_both_orders():
    assert dm.differential_resistance(-0.2, -2e-3, 0.2, 2e-3) == pytest.approx(100)
    assert dm.differential_resistance(0.2, 2e-3, -0.2, -2e-3) == pytest.approx(100)
    assert dm.differential_resistance(-0.2, -4e-3, 0.2, 4e-3) == pytest.approx(50)
    with pytest.raises(dm.MeasureError):
        dm.differential_resistance(-0.2, 2e-3, 0.2, -2e-3)


# code choice

def test_nearest_code_in_both_orders():
    codes = [55, 56, 57, 58]
    ohms = [51.6, 50.9, 50.1, 49.3]
    assert dm.nearest_code(codes, ohms, 50.0) == 57
    assert dm.nearest_code(codes[::-1], ohms[::-1], 50.0) == 57
    assert dm.nearest_code([1, 2], [49.0, 50.2], 50.0) == 2
    assert dm.nearest_code([2, 1], [50.2, 49.0], 50.0) == 2


def test_nearest_code_tie_takes_the_lower_code():
    assert dm.nearest_code([8, 7], [49.5, 50.5], 50.0) == 7


@pytest.mark.parametrize("codes, ohms", [([], []), ([1, 2], [50.0]), ([1, 2], [50.0, float("nan")]),
                                         ([1, 2], [50.0, -3.0])])
def test_nearest_code_rejects_bad_sweeps(codes, ohms):
    with pytest.raises(dm.MeasureError):
        dm.nearest_code(codes, ohms, 50.0)


# waveforms

def ramp_current(capacitance, swing, start, edge, step=0.1e-12, stop=400e-12):
    time = np.arange(0, stop, step)
    current = np.where((time >= start) & (time < start + edge), capacitance * swing / edge, 0.0)
    return time, current


def test_charge_capacitance_of_a_20_ff_load():
    time, current = ramp_current(20e-15, 0.7, 100e-12, 20e-12)
    value = dm.charge_capacitance(time, current, 50e-12, 300e-12, 0.7)
    assert value == pytest.approx(20e-15, rel=0.01)


def test_charge_capacitance_needs_the_window():
    time, current = ramp_current(20e-15, 0.7, 100e-12, 20e-12)
    with pytest.raises(dm.MeasureError):
        dm.charge_capacitance(time, current, 50e-12, 500e-12, 0.7)
    with pytest.raises(dm.MeasureError):
        dm.charge_capacitance(time, current, 300e-12, 50e-12, 0.7)


def test_average_power_of_dc_and_switching():
    time = np.arange(0, 1e-9, 0.5e-12)
    period = 125e-12
    # 3.5 mA of termination current plus 0.1 pC on each rising input edge
    current = np.full_like(time, 3.5e-3)
    for edge in np.arange(0, 1e-9, period):
        current += np.where((time >= edge) & (time < edge + 10e-12), 0.1e-12 / 10e-12, 0.0)
    power = dm.average_power(time, current, 0.7, 250e-12, 750e-12)
    assert power == pytest.approx(0.7 * (3.5e-3 + 0.1e-12 / period), rel=0.01)


def test_settled_value_and_a_moving_one():
    time = np.linspace(0, 600e-12, 601)
    value = 0.35 + 0.05 * np.exp(-time / 20e-12)
    assert dm.settled(time, value, 0, 600e-12, 2e-4) == pytest.approx(0.35, abs=1e-5)
    slow = 0.35 + 0.05 * np.exp(-time / 300e-12)
    with pytest.raises(dm.MeasureError):
        dm.settled(time, slow, 0, 600e-12, 2e-4)


# swing and de-emphasis

def test_swing_and_its_sign():
    assert dm.swing_ppd(0.351, -0.351) == pytest.approx(0.702)
    with pytest.raises(dm.MeasureError):
        dm.swing_ppd(-0.351, 0.351)


def test_deemphasis_per_unit():
    assert dm.deemphasis_per_unit(0.702, 0.702 - 15 * 0.0195, 15) == pytest.approx(0.0195)
    with pytest.raises(dm.MeasureError):
        dm.deemphasis_per_unit(0.702, 0.710, 15)
    with pytest.raises(dm.MeasureError):
        dm.deemphasis_per_unit(0.702, 0.6, 0)


def test_worst_group_error_in_both_orders():
    per_unit = 0.02
    groups = {1: 0.021, 2: 0.040, 4: 0.080, 8: 0.152}
    # group of 1 is 5 % high, group of 8 is 5 % low, so the worst is 5 %
    assert dm.worst_group_error(per_unit, groups) == pytest.approx(0.05)
    groups = {8: 0.152, 4: 0.080, 2: 0.040, 1: 0.0206}
    assert dm.worst_group_error(per_unit, groups) == pytest.approx(0.05)
    with pytest.raises(dm.MeasureError):
        dm.worst_group_error(per_unit, {})


# stimulus

def test_pwl_bits_moves_only_on_changes():
    text = driver.pwl_bits([1, 1, 0, 1], 0.7, 15, start_ps=100)
    assert text == "0 0.7 225.0p 0.7 240.0p 0.0 287.5p 0.0 302.5p 0.7"


def test_pwl_windows_holds_each_level():
    text = driver.pwl_windows([0, 0, 0.7])
    window = driver.WINDOW_PS
    assert text == f"0 0 {2 * window}p 0 {2 * window + driver.EDGE_PS}p 0.7"


def test_pwl_windows_follows_uneven_windows():
    text = driver.pwl_windows([0, 0.7, 0.7, 0], [0, 300, 900, 1200])
    assert text == f"0 0 300p 0 {300 + driver.EDGE_PS}p 0.7 1200p 0.7 {1200 + driver.EDGE_PS}p 0"


def test_short_windows_only_where_no_edge_is_measured():
    plan = driver.static_plan(0.7, (57, 57))
    starts = driver.window_starts(plan)
    assert starts[0] == 0 and len(starts) == len(plan) + 1
    assert all(b > a for a, b in zip(starts, starts[1:]))
    for previous, window in zip(plan, plan[1:]):
        if window["length"] < driver.WINDOW_PS:
            assert window["d"] == previous["d"] and window["dm"] == previous["dm"]
            assert window["pu_code"] == previous["pu_code"]
            assert window["deemph"] == previous["deemph"] or window["tag"] in driver.SELECT_WINDOWS
            assert window["en"] == 1 and window["tag"] not in ("off_a", "off_b")


def test_select_moves_ahead_of_each_deemphasis_edge():
    plan = driver.static_plan(0.7, (57, 57))
    tags = [window["tag"] for window in plan]
    for name in driver.SELECT_WINDOWS:
        select = plan[tags.index(name)]
        edge = plan[tags.index(name) + 1]
        assert edge["tag"] == name.replace("_sel", "_hi")
        assert select["deemph"] == edge["deemph"] and select["d"] == 0 and edge["d"] == 1


def test_static_plan_has_unique_windows():
    plan = driver.static_plan(0.7, (57, 57))
    tags = [window["tag"] for window in plan]
    assert len(tags) == len(set(tags))
    assert {"imp_a", "imp_b", "low", "off_gnd", "off_sup", "off_b"} <= set(tags)


def test_bench_refuses_to_run_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        driver.environment()


# fit of the code

def test_conductance_line_places_the_code_in_both_orders():
    # 2 mS a unit behind 15 always-on units
    z = lambda code: 1 / ((15 + code) * 2e-3)
    line = dm.conductance_line(57, z(57), 65, z(65))
    assert 1 / line(40) == pytest.approx(z(40))
    line = dm.conductance_line(65, z(65), 57, z(57))
    assert 1 / line(127) == pytest.approx(z(127))


def test_conductance_line_finds_the_50_ohm_code():
    z = lambda code: 1 / ((15 + code) * 2.78e-4)
    line = dm.conductance_line(57, z(57), 65, z(65))
    code = dm.nearest_code(list(range(128)), [1 / line(c) for c in range(128)], 50.0)
    assert code == 57
    assert abs(1 / line(code) - 50) < 0.5


@pytest.mark.parametrize("args", [(57, 50.0, 57, 45.0), (57, 50.0, 65, 55.0), (57, -50.0, 65, 45.0)])
def test_conductance_line_rejects_bad_points(args):
    with pytest.raises(dm.MeasureError):
        dm.conductance_line(*args)


# break-before-make

def gate_pair(on_delay, periods=4, ui=62.5e-12, edge=10e-12, step=0.1e-12, vdd=0.7):
    """Gates of one unit toggling every UI; each turning-on gate starts on_delay after the other turns off."""
    time = np.arange(0, periods * 2 * ui, step)

    def ramp(start, rising):
        x = np.clip((time - start) / edge, 0, 1)
        return x if rising else 1 - x

    pg = np.full_like(time, vdd)
    ng = np.zeros_like(time)
    for k in range(periods):
        rise = (2 * k + 0.5) * ui
        fall = rise + ui
        inside = (time >= 2 * k * ui) & (time < (2 * k + 2) * ui)
        ng_wave = vdd * np.where(time < fall, ramp(rise, False), ramp(fall + on_delay, True))
        pg_wave = vdd * np.where(time < fall, ramp(rise + on_delay, False), ramp(fall, True))
        pg[inside] = pg_wave[inside]
        ng[inside] = ng_wave[inside]
    return time, pg, ng


def test_break_before_make_of_a_known_delay():
    time, pg, ng = gate_pair(5e-12)
    margins = dm.break_before_make(time, pg, ng, 0.7, 0.3)
    # off at 70 % of a 10 ps ramp, on at 30 % of one that starts 5 ps later: 5 + 3 - 7 = 1 ps
    assert len(margins["rise"]) >= 3 and len(margins["fall"]) >= 3
    assert min(margins["rise"]) == pytest.approx(1e-12, abs=0.05e-12)
    assert min(margins["fall"]) == pytest.approx(1e-12, abs=0.05e-12)


def test_break_before_make_tells_an_overlap():
    time, pg, ng = gate_pair(0.0)
    margins = dm.break_before_make(time, pg, ng, 0.7, 0.3)
    assert max(margins["rise"]) == pytest.approx(-4e-12, abs=0.05e-12)
    assert max(margins["fall"]) == pytest.approx(-4e-12, abs=0.05e-12)


def test_break_before_make_tells_the_edges_apart():
    # a pull-down gate that turns on 5 ps later only widens the falling edge's margin
    time, pg, _ = gate_pair(5e-12)
    _, _, ng_late = gate_pair(10e-12)
    margins = dm.break_before_make(time, pg, ng_late, 0.7, 0.3)
    assert min(margins["fall"]) == pytest.approx(6e-12, abs=0.05e-12)
    assert min(margins["rise"]) == pytest.approx(1e-12, abs=0.05e-12)


def test_break_before_make_needs_both_devices_to_switch():
    time, pg, ng = gate_pair(5e-12)
    with pytest.raises(dm.MeasureError):
        dm.break_before_make(time, pg, np.zeros_like(ng), 0.7, 0.3)
    with pytest.raises(dm.MeasureError):
        dm.break_before_make(time, pg, ng, 0.7, 0.6)
