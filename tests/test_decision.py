import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decision_window  # noqa: E402
import lane  # noqa: E402
from measure import decision, prbs  # noqa: E402
from measure.clock import MeasureError  # noqa: E402

UI = 62.5e-12
PS = 1e-12
VDD = 0.665
DELAY_UI = 10.3
BITS = prbs.prbs7(127).astype(int)
COUNT = 90
T_FROM = 1e-9
CLOCK_EDGE = 8 * PS
OUTPUT_EDGE = 6 * PS


def pwl(times, values, grid):
    return np.interp(grid, np.asarray(times), np.asarray(values))


def data_knots(amplitude=0.1, rise=20 * PS, rising_shift=0.0):
    """Bit i centred at (DELAY_UI + i) UI, with linear edges of RISE centred on the bit boundaries."""
    times, values = [0.0], [amplitude * (2 * BITS[0] - 1)]
    for i in range(1, COUNT):
        if BITS[i] == BITS[i - 1]:
            continue
        boundary = (DELAY_UI + i - 0.5) * UI + (rising_shift if BITS[i] else 0.0)
        times += [boundary - rise / 2, boundary + rise / 2]
        values += [values[-1], amplitude * (2 * BITS[i] - 1)]
    times.append((DELAY_UI + COUNT + 1) * UI)
    values.append(values[-1])
    return times, values


def clock_edges(parity, skew, drop=None):
    """Rising mid-supply crossings of a sampler clock that takes every other bit."""
    first = (DELAY_UI + parity) * UI + skew
    edges = first + 2 * UI * np.arange(COUNT // 2)
    edges = edges[edges + UI < (DELAY_UI + COUNT) * UI]
    if drop is not None:
        edges = np.delete(edges, drop)
    return edges


def clock_knots(edges):
    times, values = [0.0], [0.0]
    for edge in edges:
        for crossing, new in ((edge, VDD), (edge + UI, 0.0)):
            times += [crossing - CLOCK_EDGE / 2, crossing + CLOCK_EDGE / 2]
            values += [VDD - new, new]
    times.append((DELAY_UI + COUNT + 2) * UI)
    values.append(values[-1])
    return times, values


def output_knots(edges, resolve=20 * PS, slow=None, high=1.0, inverted=False):
    """Sampler output: each decision's bit, crossing mid-supply RESOLVE after its edge.

    SLOW maps an edge number to its own resolve time, and HIGH is the fraction of vdd that a high output reaches.
    """
    taken = BITS[np.rint(edges / UI - DELAY_UI).astype(int)]
    if inverted:
        taken = 1 - taken
    levels = np.where(taken == 1, high * VDD, 0.0)
    times, values = [0.0], [levels[0]]
    for k in range(1, edges.size):
        if taken[k] == taken[k - 1]:
            continue
        crossing = edges[k] + (slow or {}).get(k, resolve)
        times += [crossing - OUTPUT_EDGE / 2, crossing + OUTPUT_EDGE / 2]
        values += [values[-1], levels[k]]
    times.append((DELAY_UI + COUNT + 2) * UI)
    values.append(values[-1])
    return times, values


def lane_waves(skews=(4 * PS, -3 * PS), outputs=({}, {}), drop=(None, None), **data):
    """Time, differential data, and each sampler's clock and output on the union of their knots."""
    knots = [data_knots(**data)]
    for parity in (0, 1):
        edges = clock_edges(parity, skews[parity])
        knots.append(clock_knots(clock_edges(parity, skews[parity], drop[parity])))
        knots.append(output_knots(edges, **outputs[parity]))
    grid = np.unique(np.concatenate([np.asarray(times) for times, _ in knots]))
    # knots closer than 1e-6 ps are one point, so the grid survives a text file
    grid = np.unique(np.round(np.concatenate([grid, np.arange(0.0, grid[-1], 5 * PS)]), 18))
    waves = [pwl(times, values, grid) for times, values in knots]
    return grid, waves


def figures(threshold=0.020, lags=(10 * PS, 5 * PS), bits=BITS, **kwargs):
    t, (vdiff, ck, s0, ckb, s1) = lane_waves(**kwargs)
    samplers = [(ck, s0, lags[0]), (ckb, s1, lags[1])]
    return decision.decision_figures(t, vdiff, samplers, bits, UI, DELAY_UI, VDD, threshold, T_FROM)


def changed_decisions(parity, skew=0.0):
    edges = clock_edges(parity, skew)
    edges = edges[edges - UI >= T_FROM]
    taken = BITS[np.rint(edges / UI - DELAY_UI).astype(int)]
    return taken, int(np.sum(taken[1:-1] != taken[:-2]))


# data window

def test_window_of_linear_edges():
    # 20 ps edges of +-100 mV reach 20 mV 2 ps after the boundary, so the
    # window is the UI less 2 ps on each side, around the bit centre
    found = figures()
    assert found["s0_window_early_ps"] == pytest.approx(-29.25 - 4, abs=0.02)
    assert found["s0_window_late_ps"] == pytest.approx(29.25 - 4, abs=0.02)
    assert found["s1_window_early_ps"] == pytest.approx(-29.25 + 3, abs=0.02)
    assert found["s1_window_late_ps"] == pytest.approx(29.25 + 3, abs=0.02)
    assert found["s0_window_ps"] == pytest.approx(58.5, abs=0.03)
    assert found["s0_instant_from_centre_ps"] == pytest.approx(10 + 4, abs=0.02)
    assert found["s1_instant_from_centre_ps"] == pytest.approx(5 - 3, abs=0.02)


def test_window_follows_the_threshold():
    assert figures(threshold=0.040)["s0_window_ps"] == pytest.approx(62.5 - 8, abs=0.03)
    assert figures(threshold=0.0)["s0_window_ps"] == pytest.approx(62.5, abs=0.03)


def test_window_takes_the_worst_bit_on_each_side():
    # late rising edges delay the bits that follow a 0 and the 0s that precede a 1
    found = figures(rising_shift=3 * PS)
    assert found["s0_window_early_ps"] == pytest.approx(-29.25 - 4 + 3, abs=0.02)
    assert found["s0_window_late_ps"] == pytest.approx(29.25 - 4, abs=0.02)


@pytest.mark.parametrize("runs", [((-40, -30), (-10, 20)), ((-40, -10), (0, 10))])
def test_window_keeps_the_widest_open_run(runs):
    # the first edge's bit is open over two runs of offsets, the second edge's everywhere
    t = np.arange(0.0, 400.0, 0.05) * PS
    near_first = (t - 100 * PS) / PS
    vdiff = np.full_like(t, -0.1)
    for early, late in runs:
        vdiff = np.where((near_first > early) & (near_first < late), 0.1, vdiff)
    vdiff = np.where(t < 200 * PS, vdiff, -0.1)
    edges = np.array([100.0, 300.0]) * PS
    found = decision.data_window(t, vdiff, edges, np.array([1, 0]), 0.0, UI)
    widest = max(runs, key=lambda run: run[1] - run[0])
    assert np.array(found) / PS == pytest.approx(widest, abs=0.15)


def test_window_open_to_the_end_of_the_sweep_fails():
    t = np.arange(0.0, 400.0, 0.5) * PS
    vdiff = np.where(t < 200 * PS, 0.1, -0.1)
    with pytest.raises(MeasureError, match="end of the offset sweep"):
        decision.data_window(t, vdiff, np.array([80.0, 300.0]) * PS, np.array([1, 0]), 0.0, UI)


def test_window_closed_above_the_amplitude():
    found = figures(threshold=0.120)
    assert found["s0_window_ps"] == 0.0
    assert "s0_margin_late_ps" not in found
    assert "margin_ps" not in found


# decision instant and margins

def test_margins_of_the_decision_instant():
    found = figures()
    assert found["s0_margin_early_ps"] == pytest.approx(10 + 33.25, abs=0.02)
    assert found["s0_margin_late_ps"] == pytest.approx(25.25 - 10, abs=0.02)
    assert found["s1_margin_early_ps"] == pytest.approx(5 + 26.25, abs=0.02)
    assert found["s1_margin_late_ps"] == pytest.approx(32.25 - 5, abs=0.02)
    assert found["margin_ps"] == pytest.approx(15.25, abs=0.02)


def test_worst_margin_in_both_orders():
    assert figures(skews=(4 * PS, -3 * PS))["margin_ps"] == pytest.approx(15.25, abs=0.02)
    found = figures(skews=(-3 * PS, 4 * PS), lags=(5 * PS, 10 * PS))
    assert found["s1_margin_late_ps"] == pytest.approx(15.25, abs=0.02)
    assert found["margin_ps"] == pytest.approx(15.25, abs=0.02)


def test_instant_past_the_late_edge_has_a_negative_margin():
    found = figures(lags=(30 * PS, 5 * PS))
    assert found["s0_margin_late_ps"] == pytest.approx(25.25 - 30, abs=0.02)
    assert found["margin_ps"] == pytest.approx(-4.75, abs=0.02)
    # 34 ps after the centre, 12.75 ps into the edge that starts at 21.25 ps
    assert found["s0_least_input_mv"] == pytest.approx(100 - 200 * 12.75 / 20, abs=0.1)


def test_least_input_at_the_instant():
    found = figures()
    # the s0 instant is 14 ps after the centre, on the flat part of every bit
    assert found["s0_least_input_mv"] == pytest.approx(100, abs=0.01)
    found = figures(lags=(20 * PS, 5 * PS))
    # 24 ps after the centre, 2.75 ps into the edge that starts at 21.25 ps
    assert found["s0_least_input_mv"] == pytest.approx(100 - 200 * 2.75 / 20, abs=0.1)


def test_first_bits_are_even_and_odd():
    found = figures()
    assert found["s0_first_bit"] % 2 == 0
    assert found["s1_first_bit"] % 2 == 1
    assert abs(found["s1_first_bit"] - found["s0_first_bit"]) == 1


# the model's decision instant against the same windows

def model_figures(instant_ps, skews=(4 * PS, -3 * PS), lags=(10 * PS, 5 * PS), threshold=0.020):
    """Figures with the model deciding bit i at DELAY_UI + i UI plus INSTANT_PS."""
    t, (vdiff, ck, s0, ckb, s1) = lane_waves(skews=skews)
    samplers = [(ck, s0, lags[0]), (ckb, s1, lags[1])]
    return decision.decision_figures(t, vdiff, samplers, BITS, UI, DELAY_UI, VDD, threshold, T_FROM,
                                     model_instant=DELAY_UI * UI + instant_ps * PS)


def test_model_instant_from_each_window_centre():
    # each window is centred on its bits, so the model sits 7 ps after both centres, while
    # sampler 0 decides 14 ps and sampler 1 2 ps after theirs
    found = model_figures(7)
    assert found["s0_model_from_centre_ps"] == pytest.approx(7, abs=0.02)
    assert found["s1_model_from_centre_ps"] == pytest.approx(7, abs=0.02)
    assert found["s0_instant_error_ps"] == pytest.approx(7 - 14, abs=0.02)
    assert found["s1_instant_error_ps"] == pytest.approx(7 - 2, abs=0.02)
    assert found["instant_error_ps"] == pytest.approx(7, abs=0.02)


def test_model_later_than_both_samplers_is_positive():
    found = model_figures(20)
    assert found["s0_instant_error_ps"] == pytest.approx(6, abs=0.02)
    assert found["s1_instant_error_ps"] == pytest.approx(18, abs=0.02)
    assert found["instant_error_ps"] == pytest.approx(18, abs=0.02)
    assert model_figures(-4)["instant_error_ps"] == pytest.approx(18, abs=0.02)


def test_worst_instant_error_in_both_orders():
    first = model_figures(7)
    swapped = model_figures(7, skews=(-3 * PS, 4 * PS), lags=(5 * PS, 10 * PS))
    assert swapped["s0_instant_error_ps"] == pytest.approx(5, abs=0.02)
    assert swapped["s1_instant_error_ps"] == pytest.approx(-7, abs=0.02)
    assert swapped["instant_error_ps"] == pytest.approx(first["instant_error_ps"], abs=0.02)


def test_instant_error_needs_every_window():
    found = model_figures(7, threshold=0.120)
    assert "instant_error_ps" not in found
    assert "s0_instant_error_ps" not in found
    assert "instant_error_ps" not in figures()


def test_garbled_model_instant_fails():
    t, (vdiff, ck, s0, ckb, s1) = lane_waves()
    samplers = [(ck, s0, 10 * PS), (ckb, s1, 5 * PS)]
    for instant in (np.nan, np.inf, "late", True, [1e-9]):
        with pytest.raises(MeasureError):
            decision.decision_figures(t, vdiff, samplers, BITS, UI, DELAY_UI, VDD, 0.02, T_FROM,
                                      model_instant=instant)


def test_lane_model_instant_from_its_clock_parameters():
    params = {"clock_cross_short_ps": 80.0, "clk_delay_short_ps": 25.5,
              "clock_cross_long_ps": 280.0, "clk_delay_long_ps": 30.0}
    assert lane.model_instant(params, "short", 2e-9) == pytest.approx(2e-9 + 105.5 * PS, abs=1e-16)
    assert lane.model_instant(params, "long", 2e-9) == pytest.approx(2e-9 + 310 * PS, abs=1e-16)
    with pytest.raises(KeyError):
        lane.model_instant({"clock_cross_long_ps": 280.0}, "long", 2e-9)
    with pytest.raises(ValueError):
        lane.model_instant(dict(params, clk_delay_long_ps=np.nan), "long", 2e-9)


def test_lane_window_sets_the_model_against_the_samplers():
    t, data = lane_data()
    found = lane.sampling_window(t, data, BITS, DELAY_UI, (10 * PS, 5 * PS), VDD, [],
                                 model_instant=DELAY_UI * UI + 7 * PS)
    assert found["instant_error_ps"] == pytest.approx(7, abs=0.05)
    with pytest.raises(lane.BenchError):
        lane.sampling_window(t, data, BITS, DELAY_UI, (10 * PS, 5 * PS), VDD, [], model_instant=np.nan)


# output resolve

def test_resolve_time_of_every_change():
    found = figures(outputs=({"resolve": 20 * PS}, {"resolve": 35 * PS}))
    assert found["s0_resolve_ps"] == pytest.approx(20, abs=0.01)
    assert found["s1_resolve_ps"] == pytest.approx(35, abs=0.01)
    assert found["resolve_ps"] == pytest.approx(35, abs=0.01)
    assert found["s0_changes"] == changed_decisions(0, 4 * PS)[1]
    assert found["s1_changes"] == changed_decisions(1, -3 * PS)[1]
    assert found["in_time"] == 1
    assert found["errors"] == 0
    assert found["s0_lowest_level"] == pytest.approx(1.0, abs=1e-6)


def test_worst_resolve_over_the_bits_in_both_orders():
    taken, _ = changed_decisions(0, 4 * PS)
    first_skipped = int(np.sum(clock_edges(0, 4 * PS) - UI < T_FROM))
    changes = [k for k in range(1, taken.size - 1) if taken[k] != taken[k - 1]]
    early, late = first_skipped + changes[0], first_skipped + changes[-1]
    for slow in ({early: 41 * PS, late: 29 * PS}, {early: 29 * PS, late: 41 * PS}):
        found = figures(outputs=({"resolve": 20 * PS, "slow": slow}, {}))
        assert found["s0_resolve_ps"] == pytest.approx(41, abs=0.01)


def test_worst_resolve_over_the_samplers_in_both_orders():
    for resolves in ((24 * PS, 31 * PS), (31 * PS, 24 * PS)):
        found = figures(outputs=({"resolve": resolves[0]}, {"resolve": resolves[1]}))
        assert found["resolve_ps"] == pytest.approx(31, abs=0.01)


def test_output_that_stalls_short_of_its_level():
    # a high output that stops at 0.6 vdd crosses mid-supply but never reaches the outer quarter
    found = figures(outputs=({"high": 0.6}, {}))
    rising = int(np.sum(np.diff(changed_decisions(0, 4 * PS)[0][:-1]) == 1))
    assert found["s0_late"] == rising
    assert found["s0_unresolved"] == 0
    assert found["s0_lowest_level"] == pytest.approx(0.6, abs=1e-6)
    assert found["s0_errors"] == 0
    assert found["s1_late"] == 0
    assert found["in_time"] == 0


def test_output_below_mid_supply_is_an_error():
    # a high output at 0.4 vdd never crosses mid-supply either way
    found = figures(outputs=({"high": 0.4}, {}))
    taken, changes = changed_decisions(0, 4 * PS)
    assert found["s0_unresolved"] == changes
    assert "s0_resolve_ps" not in found and "resolve_ps" not in found
    assert found["s0_errors"] == int(np.sum(taken[:-1] == 1))
    assert found["errors"] == found["s0_errors"]


def test_inverted_output_is_wrong_every_time():
    found = figures(outputs=({}, {"inverted": True}))
    taken, changes = changed_decisions(1, -3 * PS)
    assert found["s1_errors"] == taken.size - 1
    assert found["s1_unresolved"] == changes
    assert found["s0_errors"] == 0


# inputs that must fail

def test_a_missing_clock_edge_fails():
    with pytest.raises(MeasureError, match="breaks the step"):
        figures(drop=(None, 30))


def test_missing_and_garbled_inputs_fail():
    t, (vdiff, ck, s0, ckb, s1) = lane_waves()
    good = [(ck, s0, 10 * PS), (ckb, s1, 5 * PS)]

    def run(t=t, vdiff=vdiff, samplers=good, bits=BITS, threshold=0.02, delay=DELAY_UI):
        return decision.decision_figures(t, vdiff, samplers, bits, UI, delay, VDD, threshold, T_FROM)

    run()
    bad_vdiff = vdiff.copy()
    bad_vdiff[100] = np.nan
    cases = [
        dict(vdiff=None), dict(vdiff=bad_vdiff), dict(vdiff=vdiff[:-1]), dict(t=t[::-1]),
        dict(samplers=[]), dict(samplers=[(ck, s0)]), dict(samplers=[(None, s0, 10 * PS)]),
        dict(samplers=[(ck, s0[:-3], 10 * PS)]), dict(samplers=[(ck, s0, np.nan)]),
        dict(samplers=[(ck, s0, UI)]), dict(samplers=[(np.zeros_like(t), s0, 10 * PS)]),
        dict(bits=np.full(127, 2)), dict(bits=np.ones(127)), dict(bits=BITS[:20]),
        dict(threshold=-0.01), dict(threshold=None), dict(delay=np.inf),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            run(**case)


# the script on a stored lane run

def write_run(folder, vdd_line=f".param vdd={VDD}"):
    t, (vdiff, ck, s0, ckb, s1) = lane_waves()
    columns = {name: np.zeros_like(t) for name in lane.SAVES}
    columns["v(rxp)"] = VDD / 2 + vdiff / 2
    columns["v(rxn)"] = VDD / 2 - vdiff / 2
    columns["v(xlane.xrx.ck)"], columns["v(xlane.xrx.s0)"] = ck, s0
    columns["v(xlane.xrx.ckb)"], columns["v(xlane.xrx.s1)"] = ckb, s1
    names = ["time"] + list(columns)
    table = np.column_stack([t] + [columns[name] for name in columns])
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "lane.dat", table, header=" ".join(names), comments=" ", fmt="%.9e")
    (folder / "header.spice").write_text(f"* tt\n{vdd_line}\n")


def test_script_on_a_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(decision_window.lane, "MAX_PIPELINE", 15 * UI)
    write_run(tmp_path / "run")
    assert decision_window.main([str(tmp_path / "run"), "--lags-ps", "10", "5", "--from-ns", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eye_centre_ui"]) == pytest.approx(DELAY_UI, abs=0.02)
    assert float(printed["s0_margin_late_ps"]) == pytest.approx(15.25, abs=0.1)
    assert float(printed["s1_margin_early_ps"]) == pytest.approx(31.25, abs=0.1)
    assert float(printed["vdd"]) == VDD


def test_script_fails_on_a_missing_or_garbled_run(tmp_path):
    assert decision_window.main([str(tmp_path / "none"), "--lags-ps", "10", "5"]) == 1
    write_run(tmp_path / "novdd", vdd_line="* no supply")
    assert decision_window.main([str(tmp_path / "novdd"), "--lags-ps", "10", "5"]) == 1
    write_run(tmp_path / "short")
    text = (tmp_path / "short" / "lane.dat").read_text().splitlines()
    (tmp_path / "short" / "lane.dat").write_text("\n".join(text[:1] + [line[:200] for line in text[1:50]]) + "\n")
    assert decision_window.main([str(tmp_path / "short"), "--lags-ps", "10", "5"]) == 1


# the lane bench's own use of the measurement

def lane_data(**kwargs):
    t, (vdiff, ck, s0, ckb, s1) = lane_waves(**kwargs)
    return t, {"v(rxp)": VDD / 2 + vdiff / 2, "v(rxn)": VDD / 2 - vdiff / 2,
               "v(xlane.xrx.ck)": ck, "v(xlane.xrx.s0)": s0, "v(xlane.xrx.ckb)": ckb, "v(xlane.xrx.s1)": s1}


def test_lane_window_gives_the_margins_of_the_script(monkeypatch):
    monkeypatch.setattr(lane, "T_SETTLE", T_FROM)
    t, data = lane_data()
    log = []
    found = lane.sampling_window(t, data, BITS, DELAY_UI, (10 * PS, 5 * PS), VDD, log)
    assert found["s0_margin_late_ps"] == pytest.approx(15.25, abs=0.1)
    assert found["s1_margin_early_ps"] == pytest.approx(31.25, abs=0.1)
    assert found["margin_ps"] == pytest.approx(min(found["s0_margin_late_ps"], found["s1_margin_late_ps"],
                                                   found["s0_margin_early_ps"], found["s1_margin_early_ps"]))
    assert log and log[0].startswith("decision window at 20 mV")


def test_lane_window_with_the_lags_swapped_moves_each_sampler():
    t, data = lane_data()
    first = lane.sampling_window(t, data, BITS, DELAY_UI, (10 * PS, 5 * PS), VDD, [])
    swapped = lane.sampling_window(t, data, BITS, DELAY_UI, (5 * PS, 10 * PS), VDD, [])
    assert swapped["s0_margin_late_ps"] == pytest.approx(first["s0_margin_late_ps"] + 5, abs=0.01)
    assert swapped["s1_margin_late_ps"] == pytest.approx(first["s1_margin_late_ps"] - 5, abs=0.01)


def test_lane_window_fails_on_missing_or_garbled_waves():
    t, data = lane_data()
    with pytest.raises(lane.BenchError):
        lane.sampling_window(t, dict(data, **{"v(rxp)": data["v(rxp)"][:-5]}), BITS, DELAY_UI,
                             (10 * PS, 5 * PS), VDD, [])
    with pytest.raises(lane.BenchError):
        lane.sampling_window(t, data, BITS, DELAY_UI, (UI, 5 * PS), VDD, [])
    with pytest.raises(KeyError):
        lane.sampling_window(t, {k: v for k, v in data.items() if k != "v(xlane.xrx.s1)"}, BITS, DELAY_UI,
                             (10 * PS, 5 * PS), VDD, [])


def test_lane_lags_are_reused_only_from_their_file(tmp_path):
    with pytest.raises(lane.BenchError, match="missing"):
        lane.sampler_lags({}, tmp_path / "cells.spice", tmp_path, VDD, True, [])
    (tmp_path / "sampler_lags.json").write_text('{"lags_s": [6.1e-12, 7.2e-12], "bracket_s": 5e-13}\n')
    log = []
    assert lane.sampler_lags({}, tmp_path / "cells.spice", tmp_path, VDD, True, log) == [6.1e-12, 7.2e-12]
    assert "6.100 and 7.200 ps" in log[0]
    (tmp_path / "sampler_lags.json").write_text('{"lags_s": [6.1e-12]}\n')
    with pytest.raises(lane.BenchError):
        lane.sampler_lags({}, tmp_path / "cells.spice", tmp_path, VDD, True, [])
