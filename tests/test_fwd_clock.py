import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fwd_clock  # noqa: E402

CASES = Path(__file__).parent / "cases" / "fwd_clock"


def test_receive_end_as_on_the_die():
    lines, trims = fwd_clock.receive_lines()
    by_name = {line.split()[0]: line.split() for line in lines}
    assert by_name["Xclk"][1:-1] == ["rckp", "rckn", "ck_en", "ck", "ckb", "ckd", "ckdb", "vdd", "0"]
    assert by_name["Xs0"][3] == "ck" and by_name["Xs1"][3] == "ckb"
    assert by_name["Xdiv4"][1:3] == ["div_ck", "div_ckb"]
    assert by_name["Ngb_n2"][2] == "ckd" and by_name["Ng_n1"][2] == "ckdb" and by_name["Nsckb_n"][2] == "ckd"
    assert by_name["Nrst_n"][1:3] == ["rst", "ck_en"] and by_name["Xs0"][10] == "rst"
    assert by_name["Xterm"][3] == "hi"
    assert by_name["Cw_ckd"] == ["Cw_ckd", "ckd", "0", "{0.2f*30*cscale*wire_scale}"]
    assert by_name["Cw_ck"] == ["Cw_ck", "ck", "0", "{0.2f*20*cscale*wire_scale}"]
    assert "Cw_c4q" in by_name and "Cw_rxd0" not in by_name and "Xdiv1" not in by_name
    assert len(trims) == 12 and not any(" vss" in line for line in lines)


def test_missing_sampler_fails(monkeypatch):
    monkeypatch.setattr(fwd_clock, "LANE_RX", CASES / "lane_rx_one_sampler.sp")
    with pytest.raises(fwd_clock.BenchError, match="xs1"):
        fwd_clock.receive_lines()


def test_missing_wire_fails(monkeypatch):
    monkeypatch.setattr(fwd_clock, "LANE_RX", CASES / "lane_rx_no_ckd_wire.sp")
    with pytest.raises(fwd_clock.BenchError, match="ckd"):
        fwd_clock.receive_lines()


def test_stop_at_the_operating_point():
    assert fwd_clock.op_failed((CASES / "op_stop.log").read_text())
    assert not fwd_clock.op_failed((CASES / "transient_stop.log").read_text())
