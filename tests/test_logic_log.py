from pathlib import Path

import pytest

from measure.logic_log import LogError, case_failures, unknown_outputs

CASES = Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_passing_case():
    assert case_failures(read("case_pass.log")) == ("long", 0, [])


def test_failed_checks_are_counted_and_listed():
    name, count, failed = case_failures(read("case_two_failures.log"))
    assert (name, count) == ("short", 2)
    assert "lane 1: 3 PRBS errors" in failed[1]


def test_count_must_match_the_listed_failures():
    with pytest.raises(LogError):
        case_failures(read("case_miscounted.log"))


@pytest.mark.parametrize("name", ["case_missing.log", "case_garbled.log"])
def test_crashed_or_garbled_run_fails(name):
    with pytest.raises(LogError):
        case_failures(read(name))


def test_two_runs_in_one_log_fail():
    with pytest.raises(LogError):
        case_failures(read("case_pass.log") + read("case_two_failures.log"))


def test_reset_counts():
    assert unknown_outputs(read("reset_pass.log")) == 0
    assert unknown_outputs(read("reset_one.log")) == 1


def test_reset_without_count_fails():
    with pytest.raises(LogError):
        unknown_outputs(read("reset_missing.log"))
