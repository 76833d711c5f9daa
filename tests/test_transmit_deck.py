import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import model_char as ch  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_char"
ENV = {"netlist": str(CASES / "cells.spice")}
UI = ch.UI


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


# phases and streams

def test_phases_cross_where_the_lane_bench_puts_them():
    period = 4 * UI
    for k in range(4):
        points = ch.phase_points(k, 2e-9, 1.0)
        rise = (lane.T_CK0 + k * UI) % period
        for n in range(3, 6):
            assert level_at(points, rise + n * period) == pytest.approx(0.5)
            assert level_at(points, rise + n * period + lane.EDGE) == pytest.approx(1.0)
            assert level_at(points, rise + n * period + period / 2 + lane.EDGE) == pytest.approx(0.0)


def test_phases_hold_after_they_stop():
    points = ch.phase_points(0, 1e-9, 1.0)
    assert points[-1][0] < 1e-9
    assert level_at(points, 1.2e-9) == level_at(points, 3e-9)
    # ck1 and ck2 start high, ck0 and ck3 low, as in the lane bench
    assert [ch.phase_points(k, 1e-9, 1.0)[0][1] for k in range(4)] == [0.0, 1.0, 1.0, 0.0]


def test_streams_hold_each_inverted_bit_around_its_capture():
    first = 2e-9
    bits = [1, 0, 1, 1, 0, 0, 1]
    streams = ch.stream_sources(bits, first, 0.7)
    for j, bit in enumerate(bits):
        capture = first + (j - 2) * UI
        for offset in (-1.5 * UI, 0.0, 1.5 * UI):
            assert level_at(streams[j % 4], capture + offset) == pytest.approx(0.0 if bit else 0.7)
    # a zero everywhere before and after
    for stream in streams:
        assert level_at(stream, 0.0) == pytest.approx(0.7)
        assert level_at(stream, first + 20 * UI) == pytest.approx(0.7)
    # stream 1 carries only zeros, stream 0 one 1
    assert len(streams[1]) == 1 and len(streams[0]) == 5


# the deck's transmit die from the netlists

def test_last_stage_and_loads_from_the_netlists():
    lines = ch.transmit_die(ENV, CASES / "lane_tx.sp", CASES / "ser16.sp")
    assert lines[0] == "Xlast s0 s1 s2 s3 ck0 ck1 ck2 ck3 db d vdd 0 ser_mux4"
    loads = sorted(lines[1:])
    assert loads == sorted([
        "Cser_wck0 ck0 0 {0.2f*20*cscale*wire_scale}",
        "Cser_wck2 ck2 0 {0.2f*20*cscale*wire_scale}",
        "Ctx_pad_txp txp 0 {150f*cscale}",
        "Ctx_w_txn txn 0 {0.2f*20*cscale*wire_scale}",
        "Ctx_w_d d 0 {0.2f*30*cscale*wire_scale}",
        "Ctx_w_ck1 ck1 0 {0.2f*100*cscale*wire_scale}",
    ])


def test_project_netlists_give_a_stage_with_pads_and_wires():
    lines = ch.transmit_die(ENV)
    assert lines[0].startswith("Xlast ") and lines[0].endswith(" ser_mux4")
    nets = [line.split()[1] for line in lines[1:]]
    for net in ("txp", "txn", "d", "db", "ck0", "ck1", "ck2", "ck3"):
        assert net in nets


def test_a_buffer_behind_the_last_stage_fails():
    with pytest.raises(ch.CharacterisationError, match="more than its last stage"):
        ch.transmit_die(ENV, CASES / "lane_tx.sp", CASES / "ser16_buffered.sp")


def test_crossed_phases_fail():
    with pytest.raises(ch.CharacterisationError, match="phases"):
        ch.transmit_die(ENV, CASES / "lane_tx_crossed.sp", CASES / "ser16.sp")


def test_missing_subcircuit_fails():
    with pytest.raises(ch.CharacterisationError):
        ch.transmit_die(ENV, CASES / "ser16.sp", CASES / "ser16.sp")
    with pytest.raises(ch.CharacterisationError):
        ch.subckt_body(CASES / "cells.spice", "ser16")


def test_capacitor_loads_in_either_order_and_only_to_ground():
    body = ["C1 a vss 1f", "C2 vss b 2f", "C3 a b 3f", "C4 c vss 4f", "R1 a vss 50"]
    assert ch.capacitor_loads(body, {"a": "x", "b": "y"}, "vss", "t") == ["Ct_1 x 0 1f", "Ct_2 y 0 2f"]


# where the data leaves its level at the pads

def test_departure_finds_the_first_move():
    time = np.arange(0, 1e-9, 1e-12)
    diff = np.where(time < 0.4e-9, -0.35, 0.35)
    assert ch.departure(time, diff, 0.2e-9, "long") == pytest.approx(0.4e-9 - 5e-12, abs=1.5e-12)
    # a small ripple is no departure
    ripple = diff + 0.01 * np.sin(time * 2e10)
    assert ch.departure(time, ripple, 0.2e-9, "long") == pytest.approx(0.4e-9 - 5e-12, abs=1.5e-12)
    with pytest.raises(ch.CharacterisationError):
        ch.departure(time, np.full(time.size, -0.35), 0.2e-9, "long")


# the end of the data run at the pads

def test_run_fall_at_the_mirrored_level():
    time = np.arange(0, 3e-9, 0.5e-12)
    rise, bits = 1.0e-9, 4
    up = np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
    down = np.clip((time - rise - bits * UI - 3e-12) / 20e-12 + 0.5, 0, 1)
    diff = -0.35 + 0.7 * (up - down)
    # a crossing at -0.175 V on the way up is one at +0.175 V on the way down
    fall = ch.run_fall(time, diff, rise - 5e-12, -0.175, bits, "short")
    assert fall == pytest.approx(rise + bits * UI + 3e-12 - 5e-12, abs=0.3e-12)
    assert ch.run_fall(time, diff, rise, 0.0, bits, "long") == pytest.approx(rise + bits * UI + 3e-12, abs=0.3e-12)
    with pytest.raises(ch.CharacterisationError):
        ch.run_fall(time, diff, rise, 0.0, bits + 2, "long")
