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
