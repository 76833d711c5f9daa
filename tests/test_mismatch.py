import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = CASES / "mismatch_cells.spice"


def test_devices_of_the_sampler_only():
    assert mismatch.devices(CELLS) == [("n10", 1), ("n2", 4), ("n1", 16)]


def test_offsets_follow_the_seed_in_device_order():
    values = mismatch.offsets(7, CELLS, sigma=0.03)
    assert list(values) == ["n1", "n2", "n10"]
    draws = np.random.default_rng(7).standard_normal(3)
    assert values["n1"] == pytest.approx(0.03 / 4 * draws[0])
    assert values["n2"] == pytest.approx(0.03 / 2 * draws[1])
    assert values["n10"] == pytest.approx(0.03 * draws[2])


def test_same_seed_same_text_other_seed_other_text():
    first = mismatch.instance_parameters(1, CELLS)
    assert first == mismatch.instance_parameters(1, CELLS)
    assert first != mismatch.instance_parameters(2, CELLS)
    assert first.split()[0].startswith("dvt_n1=")
    assert len(first.split()) == 3


def test_sigma_scales_with_fin_count():
    # many seeds on the one-fin and the 16-fin device; a factor of 2 is caught
    one = [mismatch.offsets(seed, CELLS)["n10"] for seed in range(400)]
    sixteen = [mismatch.offsets(seed, CELLS)["n1"] for seed in range(400)]
    assert np.std(one) == pytest.approx(mismatch.SIGMA_ONE_FIN, rel=0.15)
    assert np.std(sixteen) == pytest.approx(mismatch.SIGMA_ONE_FIN / 4, rel=0.15)


def test_parameter_text_reads_back():
    text = mismatch.instance_parameters(3, CELLS, sigma=0.01)
    values = dict(item.split("=") for item in text.split())
    expected = mismatch.offsets(3, CELLS, sigma=0.01)
    for name, value in expected.items():
        assert float(values[f"dvt_{name}"]) == pytest.approx(value, rel=1e-5)


@pytest.mark.parametrize("case", ["mismatch_no_offset.spice", "mismatch_unfinished.spice", "missing.spice"])
def test_bad_netlists_fail(case):
    with pytest.raises(mismatch.MismatchError):
        mismatch.instance_parameters(1, CASES / case)


def test_sigma_must_be_positive():
    with pytest.raises(mismatch.MismatchError):
        mismatch.offsets(1, CELLS, sigma=0)


# codes, tables and the search's report

def test_code_conversions_round_trip():
    assert mismatch.signed_code(0) == 0 and mismatch.signed_code(32) == 0
    assert mismatch.signed_code(5) == 5 and mismatch.signed_code(37) == -5
    assert mismatch.code_index(-31) == 63 and mismatch.code_index(31) == 31 and mismatch.code_index(0) == 0
    for trim in range(-31, 32):
        assert mismatch.signed_code(mismatch.code_index(trim)) == trim
    with pytest.raises(mismatch.MismatchError):
        mismatch.code_index(32)
    with pytest.raises(mismatch.MismatchError):
        mismatch.signed_code(64)


def linear(trim):
    return -2e-3 * trim


def test_table_moves_the_nearest_measurement_by_the_nominal_curve():
    table = mismatch.threshold_table({5: 1.0e-3, 6: -1.5e-3}, linear)
    assert table[mismatch.code_index(5)] == pytest.approx(1.0e-3)
    assert table[mismatch.code_index(6)] == pytest.approx(-1.5e-3)
    # below 5 the table follows the measurement at 5, above 6 the one at 6
    assert table[mismatch.code_index(0)] == pytest.approx(11.0e-3)
    assert table[mismatch.code_index(-3)] == pytest.approx(17.0e-3)
    assert table[mismatch.code_index(10)] == pytest.approx(-9.5e-3)
    assert table[32] == table[0]


def test_crossing_in_both_directions_and_none():
    table = mismatch.threshold_table({0: 9.0e-3}, linear)
    assert mismatch.crossing(table) == (4, 5)
    table = mismatch.threshold_table({0: -9.0e-3}, linear)
    assert mismatch.crossing(table) == (-5, -4)
    assert mismatch.crossing(mismatch.threshold_table({0: 90e-3}, linear)) is None


def test_table_rejects_garbage():
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_table({}, linear)
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_table({0: float("nan")}, linear)


def test_search_report_known_answer():
    log = (CASES / "search_pass.log").read_text()
    assert mismatch.parse_search(log, 3) == [(6, False), (47, False), (0, True)]


@pytest.mark.parametrize("case", ["search_timeout.log", "search_unfinished.log", "search_garbled.log",
                                  "search_missing.log"])
def test_bad_search_reports_fail(case):
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse_search((CASES / case).read_text(), 3)


def test_search_report_needs_every_sampler():
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse_search((CASES / "search_pass.log").read_text(), 4)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_answer_in_both_orders(order):
    offsets = np.array([2.0e-3, -4.0e-3, 6.0e-3, -12.0e-3])[::order]
    sigma, worst = mismatch.spread(offsets)
    assert sigma == pytest.approx(np.sqrt((4 + 16 + 36 + 144 - 4 * 4) / 3) * 1e-3)
    assert worst == pytest.approx(12.0e-3)


def test_spread_rejects_garbage():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([1.0e-3])
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([1.0e-3, float("nan")])


def test_included_netlist_is_read():
    assert mismatch.devices(CASES / "mismatch_include.spice") == mismatch.devices(CELLS)


def test_next_trims_from_one_measurement_in_both_directions():
    assert mismatch.next_trims({0: 9e-3}, 2e-3) == [4, 5]
    assert mismatch.next_trims({0: -9e-3}, 2e-3) == [-5, -4]


def test_next_trims_use_the_measured_slope():
    assert mismatch.next_trims({0: 9e-3, 4: 3e-3, 5: 2e-3}, 2e-3) == [7, 8]
    assert mismatch.next_trims({0: -9e-3, -4: -3e-3, -5: -2e-3}, 2e-3) == [-7, -6]


def test_next_trims_inside_a_wide_bracket_and_done_when_adjacent():
    assert mismatch.next_trims({0: 9e-3, 4: 1e-3, 8: -7e-3}, 2e-3) == [5, 6]
    assert mismatch.next_trims({0: 9e-3, 4: 1e-3, 5: -1e-3}, 2e-3) == []


def test_next_trims_stop_at_the_ends_of_the_range():
    assert mismatch.next_trims({31: 5e-3}, 2e-3) == []
    assert mismatch.next_trims({-31: -5e-3}, 2e-3) == []
    with pytest.raises(mismatch.MismatchError):
        mismatch.next_trims({}, 2e-3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.next_trims({0: 1e-3}, 0.0)
