from pathlib import Path

import pytest

from measure.flow import FlowError, area_utilisation, route_violations, sta_slacks

CASES = Path(__file__).parent / "cases" / "flow"


# sign-off timing

def test_slacks_in_ns():
    slacks = sta_slacks(CASES / "sta_fast.log", "fast")
    assert slacks["setup_ns"] == pytest.approx(-0.2666, abs=1e-6)
    assert slacks["hold_ns"] == pytest.approx(0.0257, abs=1e-6)
    assert slacks["parasitics"].startswith("extracted")


def test_slacks_in_ps_are_scaled_to_ns():
    slacks = sta_slacks(CASES / "sta_fast_ps.log", "fast")
    assert slacks["setup_ns"] == pytest.approx(-0.2666, abs=1e-6)
    assert slacks["hold_ns"] == pytest.approx(0.0257, abs=1e-6)


def test_checks_in_the_other_order_keep_their_names():
    slacks = sta_slacks(CASES / "sta_slow_swapped.log", "slow")
    assert slacks["setup_ns"] == pytest.approx(0.1412, abs=1e-6)
    assert slacks["hold_ns"] == pytest.approx(-0.0175, abs=1e-6)


def test_wrong_corner_fails():
    with pytest.raises(FlowError, match="corner"):
        sta_slacks(CASES / "sta_fast.log", "slow")


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_no_unit.log", "sta_garbled.log", "sta_unfinished.log",
                                  "sta_missing.log"])
def test_broken_timing_log_fails(name):
    with pytest.raises(FlowError):
        sta_slacks(CASES / name, "fast")


def test_two_runs_in_one_log_fail(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text((CASES / "sta_fast.log").read_text() * 2)
    with pytest.raises(FlowError):
        sta_slacks(log, "fast")


# detailed-route violations

def test_route_ends_clean_after_falling_counts():
    assert route_violations(CASES / "route_clean.log") == 0


def test_route_takes_the_last_count_when_counts_rise():
    assert route_violations(CASES / "route_rising.log") == 4


def test_route_takes_the_last_pass():
    assert route_violations(CASES / "route_two_passes.log") == 3


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_second_unfinished.log", "route_garbled.log",
                                  "route_missing.log"])
def test_broken_route_log_fails(name):
    with pytest.raises(FlowError):
        route_violations(CASES / name)


# area and utilisation

def test_area_and_utilisation():
    area, utilisation = area_utilisation(CASES / "report.json")
    assert area == pytest.approx(46.7581)
    assert utilisation == pytest.approx(85.4516)


@pytest.mark.parametrize("name", ["report_no_area.json", "report_garbled.json", "report_truncated.json",
                                  "report_percent.json", "report_missing.json"])
def test_broken_report_fails(name):
    with pytest.raises(FlowError):
        area_utilisation(CASES / name)
