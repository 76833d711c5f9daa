from pathlib import Path

import pytest

from measure import margins

CASES = Path(__file__).parent / "cases" / "margins"
UI = 62.5


def phase_grid(steps=32):
    return [UI * (k / steps - 0.5) for k in range(steps)]


# linear scans

def test_known_window_in_codes():
    codes = list(range(-5, 6))
    errors = [9, 4, 0, 0, 0, 0, 0, 0, 1, 7, 20]
    window = margins.passing_window(errors, codes, 1)
    assert (window.steps, window.low, window.high) == (6, -3, 2)
    assert window.width == 6
    assert window.centre == pytest.approx(-0.5)
    assert not window.open_low and not window.open_high


def test_window_is_the_run_around_the_anchor():
    codes = list(range(10))
    errors = [0, 0, 0, 0, 5, 0, 0, 3, 3, 3]
    assert margins.passing_window(errors, codes, 5).steps == 2
    assert margins.passing_window(errors, codes, 1).steps == 4


def test_window_open_at_the_end_of_the_scan():
    codes = list(range(-3, 4))
    window = margins.passing_window([0, 0, 0, 0, 0, 2, 8], codes, 0)
    assert window.open_low and not window.open_high
    assert (window.low, window.high) == (-3, 1)


def test_failing_anchor_gives_an_empty_window():
    window = margins.passing_window([0, 0, 6, 0], [0, 1, 2, 3], 2)
    assert window.steps == 0 and window.width == 0.0


# circular scans

def test_phase_window_without_wrap():
    errors = [500] * 7 + [0] * 22 + [100] * 3
    window = margins.passing_window(errors, phase_grid(), 0.0, period=UI)
    step = UI / 32
    assert window.steps == 22
    assert window.width / UI == pytest.approx(22 / 32)
    assert window.low == pytest.approx(-9 * step)
    assert window.high == pytest.approx(12 * step)
    assert window.centre == pytest.approx(1.5 * step)


def test_phase_window_wraps_around():
    # the eye is open across the ends of the scan, failing only in steps 10 to 19
    errors = [0] * 10 + [40] * 10 + [0] * 12
    grid = phase_grid()
    step = UI / 32
    window = margins.passing_window(errors, grid, grid[2], period=UI)
    assert window.steps == 22
    assert window.low == pytest.approx(grid[20] - UI)
    assert window.high == pytest.approx(grid[9])
    assert window.centre == pytest.approx(grid[20] - UI + 10.5 * step)
    assert not window.open_low and not window.open_high


def test_phase_window_all_passing_is_one_ui():
    window = margins.passing_window([0] * 32, phase_grid(), 0.0, period=UI)
    assert window.width == pytest.approx(UI)
    assert window.open_low and window.open_high


def test_circular_scan_must_cover_its_period():
    with pytest.raises(margins.MarginError):
        margins.passing_window([0] * 16, phase_grid()[:16], 0.0, period=UI)


# worst of several

def test_worst_picks_the_narrower_in_both_orders():
    wide = margins.passing_window([1, 0, 0, 0, 0, 1], range(6), 2)
    narrow = margins.passing_window([1, 1, 0, 0, 1, 1], range(6), 2)
    assert margins.worst({"a": wide, "b": narrow}) == ("b", narrow)
    assert margins.worst({"b": narrow, "a": wide}) == ("b", narrow)


def test_trim_edges_in_mv_from_the_curve():
    curve = {code: 1.5 * code + 0.2 for code in range(-31, 32)}
    window = margins.passing_window([3, 0, 0, 0, 0, 5], range(-2, 4), 0)
    low, high = margins.offset_edges_mv(window, curve, 0)
    assert (low, high) == (pytest.approx(-1.5), pytest.approx(3.0))


# bad input

def test_step_count_mismatch_fails():
    with pytest.raises(margins.MarginError, match="step count mismatch"):
        margins.passing_window([0, 0, 0], [0, 1, 2, 3], 1)


@pytest.mark.parametrize("errors", [[0, -1, 0, 0], [0, "x", 0, 0], [0, 1.5, 0, 0], [0, float("nan"), 0, 0]])
def test_garbled_counts_fail(errors):
    with pytest.raises(margins.MarginError):
        margins.passing_window(errors, [0, 1, 2, 3], 0)


def test_uneven_grid_and_stray_anchor_fail():
    with pytest.raises(margins.MarginError):
        margins.passing_window([0, 0, 0, 0], [0, 1, 2, 4], 0)
    with pytest.raises(margins.MarginError):
        margins.passing_window([0, 0, 0, 0], [0, 1, 2, 3], 1.5)
    with pytest.raises(margins.MarginError):
        margins.passing_window([0, 0, 0, 0], [0, 1, 2, 3], 7)


# bench log

def test_log_gives_the_known_scan():
    parsed = margins.parse_log((CASES / "phase_pass.log").read_text())
    scan = parsed["scans"]["phase_long"]
    assert parsed["trained"] == {"mode": "long", "code_pu": 58, "code_pd": 57, "trim0": 2, "trim1": 7}
    assert parsed["assertions"] == 0
    assert len(scan["errors"]) == 8
    window = margins.passing_window(scan["errors"], scan["position"], 0.0, period=UI)
    assert window.steps == 5
    assert (window.low, window.high) == (pytest.approx(-2 * UI / 8), pytest.approx(2 * UI / 8))


@pytest.mark.parametrize("name, message", [
    ("phase_missing_step.log", "step count mismatch"),
    ("phase_garbled.log", "cannot read"),
    ("phase_unfinished.log", "end marker"),
    ("phase_few_bits.log", "fewer than"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(margins.MarginError, match=message):
        margins.parse_log((CASES / name).read_text())


def test_positions_rounded_as_printed_still_form_a_grid():
    grid = [round(p, 4) for p in phase_grid()]
    window = margins.passing_window([9] * 7 + [0] * 22 + [9] * 3, grid, 0.0, period=UI)
    assert window.width / UI == pytest.approx(22 / 32, abs=1e-5)


def test_edge_margin_takes_the_nearer_side():
    late = margins.passing_window([5, 0, 0, 0, 0, 0, 5], range(-3, 4), 1)
    early = margins.passing_window([5, 0, 0, 0, 0, 0, 5], range(-3, 4), -1)
    assert margins.edge_margin(late, 1) == 1
    assert margins.edge_margin(early, -1) == 1
    assert margins.edge_margin(margins.passing_window([0, 3, 0], range(3), 1), 1) == -1.0


def test_widest_run_when_the_trained_instant_fails():
    errors = [0, 0, 0, 0, 0, 9, 9, 9, 9, 9, 0, 0, 9, 9, 9, 9]
    grid = [UI * (k / 16 - 0.5) for k in range(16)]
    assert margins.passing_window(errors, grid, 0.0, period=UI).steps == 0
    widest = margins.widest_window(errors, grid, period=UI)
    assert widest.steps == 5
    assert widest.centre == pytest.approx(grid[2])
    # the same eye across the ends of the scan keeps its centre inside the scanned UI
    rotated = errors[3:] + errors[:3]
    across = margins.widest_window(rotated, grid, period=UI)
    assert across.steps == 5
    assert across.centre == pytest.approx(grid[15])
    assert margins.widest_window([3] * 16, grid, period=UI) is None
    with pytest.raises(margins.MarginError):
        margins.widest_window([3] * 15, grid, period=UI)
