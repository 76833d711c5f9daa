from pathlib import Path

import pytest

from measure.clock import MeasureError
from measure.idle import mid_nodes, read_print, supply_draw

CASES = Path(__file__).parent / "cases"


def test_read_print_of_a_known_operating_point():
    values = read_print(CASES / "idle_op.txt")
    assert values["rxd0"] == pytest.approx(0.7)
    assert values["vdd#branch"] == pytest.approx(-1.79555e-4)
    assert len(values) == 7


def test_mid_nodes_finds_the_node_at_half_supply_only():
    values = read_print(CASES / "idle_op.txt")
    assert mid_nodes(values, 0.7, ["xrx.xdes.", "rxd", "rclk_word"]) == ["xrx.xdes.xe1.x1"]
    # the receiver's own bias is left out by its prefix, device nodes always
    assert mid_nodes(values, 0.7, ["rxd", "rclk_word"]) == []
    assert mid_nodes(values, 0.7, ["xrx.xclk."]) == ["xrx.xclk.ya"]


def test_mid_nodes_bounds_scale_with_the_supply():
    values = {"a": 0.15, "b": 0.6}
    assert mid_nodes(values, 0.7, ["a", "b"]) == ["a"]
    assert mid_nodes(values, 1.4, ["a", "b"]) == ["b"]


def test_mid_nodes_with_no_match_fails():
    with pytest.raises(MeasureError):
        mid_nodes({"a": 0.35}, 0.7, ["xrx.xdes."])


@pytest.mark.parametrize("text", ["a = 1\nb = nan\n", "a = 1\nconvergence failed\n", "a = x\n", "", "a = 1\na = 2\n"])
def test_read_print_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_print(path)


def test_read_print_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_print(tmp_path / "none.txt")


def test_supply_draw_of_a_known_operating_point():
    draw = supply_draw(read_print(CASES / "rx_idle_op.txt"), ["vdd", "vddc"])
    assert draw["vdd"] == pytest.approx(179.555)
    assert draw["vddc"] == pytest.approx(8.8)


def test_supply_draw_keeps_the_sign_of_a_supply_that_takes_current_back():
    draw = supply_draw({"vdd#branch": -2e-4, "vddc#branch": 5e-6}, ["vdd", "vddc"])
    assert draw == {"vdd": pytest.approx(200.0), "vddc": pytest.approx(-5.0)}


def test_supply_draw_without_a_supply_fails():
    with pytest.raises(MeasureError):
        supply_draw({"vdd#branch": -2e-4}, ["vdd", "vddc"])
    with pytest.raises(MeasureError):
        supply_draw({"vdd#branch": -2e-4}, [])
