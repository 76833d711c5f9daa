"""Offset search (rtl/ocal_search.sv) in Icarus against made-up threshold curves."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import mismatch  # noqa: E402

NOISE_UV = 500
STEP_UV = 1400


def linear(offset_uv, step_uv=STEP_UV):
    return lambda trim: offset_uv - step_uv * trim


def with_codes(curve, values):
    return lambda trim: values.get(trim, curve(trim))


@pytest.fixture(scope="module")
def search_image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path_factory.mktemp("ocal") / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "mismatch_search.sv"),
                    str(ROOT / "rtl" / "ocal_search.sv")], check=True, capture_output=True, text=True)
    return image


def search(image, folder, *curves):
    lines = [f"{len(curves)} {NOISE_UV}"]
    for index, curve in enumerate(curves):
        table = [round(curve(mismatch.signed_code(code))) for code in range(64)]
        lines.append(f"{7 + index} " + " ".join(str(value) for value in table))
    path = folder / "thresholds.txt"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+thresholds={path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [(mismatch.signed_code(code), fail) for code, fail in mismatch.parse_search(result.stdout, len(curves))]


def test_linear_offsets_of_both_signs(search_image, tmp_path):
    # 10 mV over 1.4 mV steps crosses at 7.14, so 7 leaves 0.2 mV and 8 would leave 1.2 mV
    assert search(search_image, tmp_path, linear(10000), linear(-10000)) == [(7, False), (-7, False)]


def test_crossing_at_either_end_of_a_step(search_image, tmp_path):
    # the crossing 0.3 step above 3 and 0.3 step below 5, in both orders
    assert search(search_image, tmp_path, linear(4620), linear(6580)) == [(3, False), (5, False)]
    assert search(search_image, tmp_path, linear(6580), linear(4620)) == [(5, False), (3, False)]


def test_step_back_near_the_crossing(search_image, tmp_path):
    # thresholds that do not fall monotonically, as measured on two mismatch samplers
    first = with_codes(linear(-6900), {-5: 1600, -4: -240, -3: 630, -2: -1740})
    second = with_codes(linear(-15400), {-10: 2400, -9: 800, -8: -960, -7: 2000, -6: 320, -5: -1660})
    results = search(search_image, tmp_path, first, second)
    assert results[0] == (-4, False)
    assert not results[1][1]
    assert abs(second(results[1][0])) <= 1000


def test_unanimous_pair_keeps_the_smaller_trim(search_image, tmp_path):
    negative = with_codes(linear(-1700, 2000), {-1: 6400})
    positive = with_codes(linear(17000, 2000), {7: 3000, 8: -5000})
    assert search(search_image, tmp_path, negative, positive) == [(0, False), (7, False)]


def test_limit_of_the_trim(search_image, tmp_path):
    # crossings at 28.1 and 29.0 codes
    assert search(search_image, tmp_path, linear(39300), linear(40600)) == [(28, False), (0, True)]


def test_offset_beyond_the_trim_range(search_image, tmp_path):
    assert search(search_image, tmp_path, linear(80000), linear(-80000)) == [(0, True), (0, True)]


def test_decision_that_does_not_follow_the_trim(search_image, tmp_path):
    # noise alone, a trim far too weak and a trim of the wrong polarity
    results = search(search_image, tmp_path, linear(0, 0), linear(0, 20), linear(5000, -STEP_UV))
    assert results == [(0, True), (0, True), (0, True)]


def test_garbled_table_stops_the_bench(search_image, tmp_path):
    path = tmp_path / "thresholds.txt"
    path.write_text("1 500\n7 1 2 3\n")
    result = subprocess.run(["vvp", "-n", str(search_image), f"+thresholds={path}"], capture_output=True, text=True)
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse_search(result.stdout, 1)
