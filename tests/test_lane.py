"""Tests of the lane bench's own parsing and measurement code."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402

VDD = 0.7
PERIOD = 1e-9


def word_bus(words, edge=20e-12, step=1e-12):
    """rclk_word and rxd waveforms, each word launched on a falling edge of the clock.

    The clock rises at 0.25 ns + m ns and falls at 0.75 ns + m ns. Word m is
    launched at the falling edge 0.5 ns before the rising edge that reads it.
    """
    t = np.arange(int(round(len(words) * PERIOD / step))) * step
    phase = (t % PERIOD) / PERIOD
    clock = VDD * np.clip(np.minimum((phase - 0.25), (0.75 - phase)) * PERIOD / edge, 0, 1)
    since = t - 0.75 * PERIOD
    index = np.clip(np.floor(since / PERIOD).astype(int) + 1, 0, len(words) - 1)
    ramp = np.where(index > 0, np.clip((since - (index - 1) * PERIOD) / edge, 0, 1), 1.0)
    bits = []
    for bit in range(16):
        now = np.array([(words[m] >> bit) & 1 for m in index], dtype=float)
        before = np.array([(words[max(m - 1, 0)] >> bit) & 1 for m in index], dtype=float)
        bits.append(VDD * (before + (now - before) * ramp))
    return t, clock, bits


def test_sample_words_reads_each_word_at_the_rising_edge():
    words = [0x1234, 0xFFFF, 0x0000, 0xA5A5, 0x8001]
    t, clock, bits = word_bus(words)
    edges, read = lane.sample_words(t, clock, bits, VDD)
    assert list(read) == words
    assert np.allclose(edges, 0.26e-9 + PERIOD * np.arange(len(words)), atol=2e-12)


def test_sample_words_uses_the_rising_edge_not_the_falling_one():
    words = [0x1234, 0xFFFF, 0x0000, 0xA5A5, 0x8001]
    t, clock, bits = word_bus(words)
    # the bus carries each word's complement around the falling edges only
    late = ((t % PERIOD) > 0.6 * PERIOD) & ((t % PERIOD) < 0.9 * PERIOD)
    bits = [np.where(late, VDD - wave, wave) for wave in bits]
    edges, read = lane.sample_words(t, clock, bits, VDD)
    assert list(read) == words
    edges, read = lane.sample_words(t, VDD - clock, bits, VDD)
    assert list(read) != words


def test_sample_words_skips_edges_before_t_from():
    words = [0x0001, 0x0002, 0x0004]
    t, clock, bits = word_bus(words)
    edges, read = lane.sample_words(t, clock, bits, VDD, t_from=1e-9)
    assert list(read) == [0x0002, 0x0004]


def test_sample_words_fails_on_a_level_between_the_rails():
    words = [0x0003, 0x0003, 0x0003]
    t, clock, bits = word_bus(words)
    bits[1] = np.full_like(t, 0.5 * VDD)
    with pytest.raises(ValueError, match="bit 1"):
        lane.sample_words(t, clock, bits, VDD)


def test_sample_words_fails_on_missing_or_short_input():
    t, clock, bits = word_bus([1, 2])
    with pytest.raises(ValueError):
        lane.sample_words(t, clock, [], VDD)
    with pytest.raises(ValueError):
        lane.sample_words(t, clock, [b[:-5] for b in bits], VDD)
    bits[3] = bits[3].copy()
    bits[3][10] = np.nan
    with pytest.raises(ValueError):
        lane.sample_words(t, clock, bits, VDD)
    with pytest.raises(ValueError):
        lane.sample_words(t, np.zeros_like(t), bits, VDD)


def test_words_to_bits_follows_the_order():
    # serial position p carries rxd bit 15 - p
    order = list(range(15, -1, -1))
    stream = lane.words_to_bits([0x0001, 0x8000], order)
    assert stream[15] == 1 and stream.sum() == 2 and stream[16] == 1


def test_words_to_bits_slip_moves_the_boundary():
    bits = np.arange(48) % 3 == 0
    words = [int(sum(int(b) << k for k, b in enumerate(bits[16 * m:16 * m + 16]))) for m in range(3)]
    plain = lane.words_to_bits(words, list(range(16)))
    assert np.array_equal(plain, bits.astype(np.uint8))
    # a word boundary two bits later takes rxd2 first and ends with rxd1
    slipped = lane.words_to_bits(words, list(range(16)), slip=2)
    assert list(slipped[:16]) == [int(bits[k]) for k in list(range(2, 16)) + [0, 1]]


def test_words_to_bits_rejects_garbled_words():
    with pytest.raises(ValueError):
        lane.words_to_bits([0x10000], list(range(16)))
    with pytest.raises(ValueError):
        lane.words_to_bits([1, 2], list(range(15)) + [3])


def test_align_finds_slip_and_counts_errors():
    sent = lane.prbs.prbs7(16 * 40)
    start, slip = 70, 2
    received = sent[start:start + 16 * 30].copy()
    received[[20, 200]] ^= 1
    # word m holds serial bits 16 m to 16 m + 15 with the boundary SLIP bits early
    words = []
    for m in range(29):
        chunk = received[16 * m:16 * m + 16]
        word = sum(int(b) << ((k + slip) % 16) for k, b in enumerate(chunk))
        words.append(word)
    log = []
    result = lane.align(sent, np.array(words), list(range(16)), (start + 100) * lane.UI, log)
    assert result["errors"] == 2
    assert result["bits"] == 16 * 29
    assert "slip 2" in log[0] and "sent bit 70" in log[0] and "0 words" in log[0]


def test_lfsr_has_its_full_period_and_differs_from_prbs7():
    bits = lane.lfsr(9, 5, 2 * 511)
    assert np.array_equal(bits[:511], bits[511:])
    assert not all(np.array_equal(bits[:50], bits[k:k + 50]) for k in range(1, 511))
    assert not np.array_equal(bits[:127], lane.prbs.prbs7(127))
    with pytest.raises(ValueError):
        lane.lfsr(9, 9, 10)


SPICE = """* test cells
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2
N2 y a vdd vdd pmos_lvt l=20n
+ nfin=2
C1 y vss 1f
.ends inv
.subckt top a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
R1 y vss 1k
.ends top
"""


def test_inventory_counts_devices(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(SPICE)
    table, faults = lane.inventory(lane.read_subckts([path]), top="top")
    assert faults == []
    assert table["inv"]["nmos"] == 1 and table["inv"]["pmos"] == 1 and table["inv"]["c"] == 1
    assert table["top"]["devices_flat"] == 4 and table["top"]["r"] == 1


def test_inventory_flags_behavioural_elements(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(SPICE.replace("C1 y vss 1f", "B1 y vss V = v(a)").replace(
        ".ends inv", ".model sw1 sw vt=0.3\n.ends inv"))
    table, faults = lane.inventory(lane.read_subckts([path]), top="top")
    assert len(faults) == 1 and "B1" in faults[0] and "sw" in faults[0]


def test_inventory_fails_on_a_missing_subckt(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(SPICE.replace("X2 m y vdd vss inv", "X2 m y vdd vss buf"))
    with pytest.raises(lane.BenchError, match="buf"):
        lane.inventory(lane.read_subckts([path]), top="top")
    with pytest.raises(lane.BenchError):
        lane.included_files(tmp_path / "absent.sp")


# bit slip on errors per bit

def pack(received, slip=0, order=None):
    """Words of RECEIVED, 16 serial bits each, the boundary SLIP bits early, in rxd ORDER."""
    order = list(range(16)) if order is None else order
    words = []
    for m in range(received.size // 16):
        chunk = received[16 * m:16 * m + 16]
        words.append(sum(int(b) << order[(k + slip) % 16] for k, b in enumerate(chunk)))
    return np.array(words)


@pytest.mark.parametrize("flip", [False, True])
def test_choose_slip_goes_by_errors_per_bit(flip):
    # 3 errors in 96 bits loses to 4 errors in 320, whichever comes first
    fewer_bits = {"slip": 3, "errors": 3, "bits": 96}
    more_bits = {"slip": 9, "errors": 4, "bits": 320}
    candidates = [more_bits, fewer_bits] if flip else [fewer_bits, more_bits]
    assert lane.choose_slip(candidates)["slip"] == 9


def test_choose_slip_fails_without_candidates_or_bits():
    with pytest.raises(lane.BenchError):
        lane.choose_slip([])
    with pytest.raises(ValueError):
        lane.choose_slip([{"slip": 0, "errors": 0, "bits": 0}])


def test_align_stuck_lane_reports_errors():
    sent = lane.prbs.prbs7(16 * 40)
    words = np.zeros(29, dtype=np.int64)
    result = lane.align(sent, words, list(range(16)), 170 * lane.UI, [])
    assert result["errors"] > 0.3 * result["bits"]
    words = np.full(29, 0xFFFF, dtype=np.int64)
    result = lane.align(sent, words, list(range(16)), 170 * lane.UI, [])
    assert result["errors"] > 0.3 * result["bits"]


def test_align_swapped_bit_order_reports_errors():
    sent = lane.prbs.prbs7(16 * 40)
    received = sent[70:70 + 16 * 30]
    reversed_order = list(range(15, -1, -1))
    words = pack(received, order=reversed_order)
    assert lane.align(sent, words, reversed_order, 170 * lane.UI, [])["errors"] == 0
    result = lane.align(sent, words, list(range(16)), 170 * lane.UI, [])
    assert result["errors"] > 0.1 * result["bits"]


# settling

def test_tap_drift_ignores_ripple_and_sees_a_ramp():
    t = np.linspace(0.0, 20e-9, 20001)
    ripple = 0.35 + 5e-3 * np.sin(2 * np.pi * t / 62.5e-12)
    period = 127 * lane.UI
    assert abs(lane.tap_drift(t, ripple, 2e-9, period)) < 5e-5
    slope = 0.2e-3 / 1e-9  # 0.2 mV/ns, so one period later by 1.59 mV
    rising = ripple + slope * t
    assert lane.tap_drift(t, rising, 2e-9, period) == pytest.approx(slope * period, rel=0.02)
    assert lane.tap_drift(t, 2 * 0.35 - rising, 2e-9, period) == pytest.approx(-slope * period, rel=0.02)


@pytest.mark.parametrize("start, period", [(-1e-9, 127 * 62.5e-12), (10e-9, 127 * 62.5e-12), (0.0, 0.0)])
def test_tap_drift_outside_the_run(start, period):
    t = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(ValueError):
        lane.tap_drift(t, np.full_like(t, 0.35), start, period)


def test_window_mean_of_a_ramp():
    t = np.sort(np.concatenate([[0.0, 1.0], np.random.default_rng(2).uniform(0, 1, 500)]))
    assert lane.window_mean(t, 3 * t, 0.2, 0.6) == pytest.approx(1.2, rel=1e-9)
    with pytest.raises(ValueError):
        lane.window_mean(t, 3 * t, 0.6, 0.2)
    with pytest.raises(ValueError):
        lane.window_mean(t, (3 * t)[:-1], 0.2, 0.6)


# static inputs

def test_static_inputs_follow_codes_and_enables():
    levels = lane.static_inputs((0b1001011, 0b0110100), trims=(0b100011, 5))
    assert [levels[f"zpu_en{k}"] for k in range(7)] == [1, 1, 0, 1, 0, 0, 1]
    assert [levels[f"zpd_en{k}"] for k in range(7)] == [0, 0, 1, 0, 1, 1, 0]
    assert [levels[f"czpu_en{k}"] for k in range(7)] == [1, 1, 0, 1, 0, 0, 1]
    assert levels["dm_en"] == 1 and levels["cdm_en"] == 1 and levels["term_en"] == 1
    assert [levels[f"deemph{k}"] for k in range(4)] == [0, 0, 1, 0]
    assert [levels[f"trim0_{k}"] for k in range(6)] == [1, 1, 0, 0, 0, 1]
    assert [levels[f"trim1_{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    assert "ck_en" not in levels

    off = lane.static_inputs((0b1001011, 0b0110100), data_driver=False)
    assert not any(off[f"zpu_en{k}"] or off[f"zpd_en{k}"] for k in range(7)) and off["dm_en"] == 0
    assert [off[f"czpd_en{k}"] for k in range(7)] == [0, 0, 1, 0, 1, 1, 0] and off["cdm_en"] == 1


@pytest.mark.parametrize("codes, trims", [((128, 0), (0, 0)), ((-1, 3), (0, 0)), ((3.0, 3), (0, 0)),
                                          ((3, 3), (64, 0)), ((3, 3), (0, -1))])
def test_static_inputs_bad_codes(codes, trims):
    with pytest.raises(ValueError):
        lane.static_inputs(codes, trims)


def test_lane_ports_hold_every_static_input_once():
    ports = lane.lane_ports()
    assert len(ports) == len(set(ports))
    levels = lane.static_inputs((57, 57))
    assert set(levels) <= set(ports)
    assert ports.index("ck_en") == ports.index("deemph3") + 1
    assert ports[-6:] == ["rclk_word", "vdd_tx", "vddc_tx", "vdd_rx", "vddc_rx", "0"]


def test_agreement_is_relative_to_the_transistors():
    assert lane.agreement_pct(120.0, 100.0) == pytest.approx(20.0)
    assert lane.agreement_pct(80.0, 100.0) == pytest.approx(20.0)
    assert lane.agreement_pct(100.0, 80.0) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(100.0, -5.0)
    with pytest.raises(ValueError):
        lane.agreement_pct(float("nan"), 100.0)


def phase_level(line, time, vdd=1.0):
    """Level of a PULSE source line at TIME, edges taken as steps at their middle."""
    fields = line.split("PULSE(")[1].rstrip(")").split()
    first = vdd if fields[0] == "{vdd}" else float(fields[0])
    second = vdd if fields[1] == "{vdd}" else float(fields[1])
    delay, rise, fall, width, period = map(float, fields[2:])
    if time < delay + rise / 2:
        return first
    phase = (time - delay) % period
    return second if rise / 2 <= phase < rise + width + fall / 2 else first


def test_phases_start_in_quadrature_and_rise_one_ui_apart():
    lines = [lane.phase_source(k) for k in range(4)]
    assert [phase_level(line, 0.0) for line in lines] == [0.0, 1.0, 1.0, 0.0]
    period = 4 * lane.UI
    for k, line in enumerate(lines):
        rise = (lane.T_CK0 + k * lane.UI) % period
        assert phase_level(line, rise - 1e-12) == 0.0 and phase_level(line, rise + 1e-12) == 1.0
        assert phase_level(line, rise + period / 2 - 1e-12) == 1.0
        assert phase_level(line, rise + period / 2 + 1e-12) == 0.0
        assert phase_level(line, rise + 3 * period + 1e-12) == 1.0
    # every instant has exactly two phases high
    for time in np.linspace(0, 2e-9, 997):
        assert sum(phase_level(line, time) for line in lines) == 2.0


def test_sampler_offsets_follow_the_seeds(tmp_path):
    cells = Path(__file__).resolve().parent / "cases" / "mismatch_cells.spice"
    lines = lane.sampler_offsets(cells, (1, 2))
    first = [line for line in lines if ".xs0." in line]
    second = [line for line in lines if ".xs1." in line]
    assert len(first) == len(second) > 0 and len(lines) == 2 * len(first)
    assert first[0].startswith("alter @n.xlane.xrx.xs0.n") and "[delvtrand] = " in first[0]
    values = lambda group: [float(line.split("=")[-1]) for line in group]
    assert values(first) != values(second)
    assert lines == lane.sampler_offsets(cells, (1, 2))
    with pytest.raises(ValueError):
        lane.sampler_offsets(cells, (1,))


class FakeModel:
    def __init__(self, found):
        self.found = found
        self.folders = []

    def lane_inputs(self, folder, log=print, mode="long"):
        self.folders.append((folder, mode))
        log("code_pu = 60")
        return self.found


MODEL_FOUND = {"mode": "long", "pu_code": 60, "pd_code": 58, "trim0": 35, "trim1": 3, "seeds": (1, 2),
               "deemph": 4, "eye_height_mv": 180.0, "eye_width_ui": 0.7}


def test_run_model_keeps_its_log_and_checks_the_keys(monkeypatch, tmp_path):
    fake = FakeModel(dict(MODEL_FOUND))
    monkeypatch.setitem(sys.modules, "model", fake)
    log = []
    found = lane.run_model(tmp_path, log)
    assert found["pu_code"] == 60 and fake.folders == [(tmp_path, "long")]
    assert "code_pu = 60" in log and log[-1].startswith("model: mode 'long', pu_code 60")
    with pytest.raises(lane.BenchError, match="long mode, not short"):
        lane.run_model(tmp_path, [], "short")

    for name in ("mode", "seeds", "deemph", "eye_width_ui", "trim1"):
        broken = dict(MODEL_FOUND)
        del broken[name]
        monkeypatch.setitem(sys.modules, "model", FakeModel(broken))
        with pytest.raises(lane.BenchError, match=name):
            lane.run_model(tmp_path, [])


def test_reused_model_from_json_or_log(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "model", FakeModel(dict(MODEL_FOUND)))
    log = []
    lane.run_model(tmp_path, log)
    (tmp_path / "lane_bench.log").write_text("\n".join(log) + "\n")
    found = lane.reused_model(tmp_path)
    assert found["eye_height_mv"] == 180.0 and tuple(found["seeds"]) == (1, 2) and found["trim0"] == 35
    assert found["mode"] == "long"
    (tmp_path / "model_inputs.json").write_text('{"pu_code": 61}')
    with pytest.raises(lane.BenchError, match="pd_code"):
        lane.reused_model(tmp_path)
    (tmp_path / "model_inputs.json").unlink()
    (tmp_path / "lane_bench.log").write_text("nothing here\n")
    with pytest.raises(lane.BenchError):
        lane.reused_model(tmp_path)


# start from the operating point

CASES = Path(__file__).resolve().parent / "cases"


def test_settled_voltages_take_the_last_point_of_each_node():
    voltages = lane.settled_voltages(CASES / "settle_end.dat")
    assert voltages == {"a": pytest.approx(0.35), "b": pytest.approx(0.7)}


@pytest.mark.parametrize("name", ["settle_truncated.dat", "settle_no_nodes.dat", "settle_missing.dat"])
def test_settled_voltages_fail_on_a_bad_file(name):
    with pytest.raises((ValueError, lane.ngspice.SimulationError)):
        lane.settled_voltages(CASES / name)


@pytest.mark.parametrize("text, failed", [
    ("Note: Starting source stepping\nNote: Source stepping completed\n", False),
    ("Initial Transient Solution\n", False),
    ("Error: The operating point could not be simulated successfully.\n", True),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", True),
])
def test_op_failed(text, failed):
    assert lane.op_failed(text) == failed


def small_deck(start, nodeset=None):
    inputs = lane.static_inputs((57, 57), (2, 7))
    sent = lane.prbs.prbs7(64)
    launches = 0.3e-9 + lane.WORD * np.arange(4)
    return lane.write_deck("header.spice", "cells.spice", [], 1e-9, sent, launches, inputs, 0.5e-9,
                           start=start, nodeset=nodeset, data_file="x.dat")


def test_settling_deck_holds_every_source_at_its_start():
    deck = small_deck("settle")
    assert "PWL(" not in deck and "PULSE(" not in deck
    assert ".nodeset" not in deck and "wrdata x.dat all" in deck
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert tran.split()[-1] == "uic"
    running = small_deck("uic")
    for k in range(4):
        held = next(line for line in deck.splitlines() if line.startswith(f"Vck{k} "))
        pulse = next(line for line in running.splitlines() if line.startswith(f"Vck{k} "))
        assert (held.split()[-1] == "{vdd}") == (phase_level(pulse, 0.0) == 1.0)
    # word 0 stays on the bus, and ck_en stays low
    word = lane.prbs.prbs7(16)
    for bit in range(16):
        assert f"Vtxd{bit} txs{bit} 0 {{{word[bit]}*vdd}}" in deck
    assert "Vck_en ck_en_s 0 {0*vdd}" in deck


def test_op_deck_starts_from_the_nodeset_and_uic_deck_from_zero():
    deck = small_deck("op", {"xlane.xtx.c1q": 0.7, "rxp": 0.35})
    assert ".nodeset v(xlane.xtx.c1q)=0.7" in deck and ".nodeset v(rxp)=0.35" in deck
    assert " uic" not in deck and ".ic " not in deck
    assert lane.OP_METHODS["newton"][1] in deck.split(".control")[1]
    deck = small_deck("dc", {"rxp": 0.35})
    assert "\nop\n" in deck and "print all > x.dat" in deck and ".tran" not in deck
    deck = small_deck("uic")
    assert ".nodeset" not in deck and ".tran 1p 1.000000e-09 0 2e-12 uic" in deck
    with pytest.raises(ValueError):
        small_deck("op")
    with pytest.raises(ValueError):
        small_deck("dc")
    with pytest.raises(ValueError):
        small_deck("tran", {"rxp": 0.35})


def fake_runs(monkeypatch, dc_logs, settle_ok=True, run_log="Initial Transient Solution\n"):
    """ngspice.run replaced: the settling run writes settle_end.dat, each operating point run
    the next of DC_LOGS and, where that converged, a printed solution."""
    runs = []
    logs = iter(dc_logs)

    def run(deck, folder, name):
        runs.append((name, deck))
        (folder / f"{name}.sp").write_text(deck)
        if name.endswith("_settle"):
            if not settle_ok:
                raise lane.ngspice.SimulationError("timestep too small")
            (folder / f"{name}.dat").write_text((CASES / "settle_end.dat").read_text())
            text = "Total analysis time (seconds) = 12.5\n"
        elif "_dc" in name:
            text = next(logs) + "Total analysis time (seconds) = 3.5\n"
            (folder / f"{name}.log").write_text(text)
            if "could not be simulated" in text:
                raise lane.ngspice.SimulationError("failed")
            (folder / f"{name}.txt").write_text("a = 0.3\nb = 0.69\nn.x1.n1#di = 0.2\n"
                                                + "".join(f"{supply}#branch = -0.001\n"
                                                          for supply in lane.SUPPLIES))
        elif " uic" in deck:
            text = "uic run\n"
        else:
            text = run_log
        (folder / f"{name}.log").write_text(text)
        return text

    monkeypatch.setattr(lane.ngspice, "run", run)
    return runs


def write_for_test(start, nodeset, method, data_file):
    deck = f"{start} {method} {sorted(nodeset.items()) if nodeset else ''}"
    return deck + (" uic" if start == "uic" else "")


OPTRAN_USED = "Note: Transient op started\nNote: Transient op finished successfully\n"
ALL_FAIL = "Error: The operating point could not be simulated successfully.\n"


def test_run_from_op_repeats_the_search_that_converged(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, ["Initial Transient Solution\n"])
    log = []
    text, from_op = lane.run_from_op(write_for_test, tmp_path, "x", log, 0.7)
    assert from_op and [name for name, _ in runs] == ["x_settle", "x_dc0", "x"]
    first = list(lane.OP_METHODS)[0]
    assert runs[1][1] == f"dc {first} {[('a', 0.35), ('b', 0.7)]}"
    assert runs[2][1] == f"op {first} {[('a', 0.35), ('b', 0.7)]}"
    assert "2 node voltages" in log[0]


def test_run_from_op_tries_the_next_method(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, [OPTRAN_USED, "Initial Transient Solution\n"])
    log = []
    text, from_op = lane.run_from_op(write_for_test, tmp_path, "x", log, 0.7)
    assert from_op and [name for name, _ in runs] == ["x_settle", "x_dc0", "x_dc1", "x"]
    first, second = list(lane.OP_METHODS)[:2]
    assert runs[-1][1].startswith(f"op {second} [")
    assert f"{first}: failed" in log[1] and f"{second}: converged" in log[2]


@pytest.mark.parametrize("settle_ok, dc_logs", [
    (False, []),
    (True, [OPTRAN_USED] * len(lane.OP_METHODS)),
    (True, [ALL_FAIL] * len(lane.OP_METHODS)),
])
def test_run_from_op_falls_back_to_zero(monkeypatch, tmp_path, settle_ok, dc_logs):
    runs = fake_runs(monkeypatch, dc_logs, settle_ok)
    log = []
    text, from_op = lane.run_from_op(write_for_test, tmp_path, "x", log, 0.7)
    assert not from_op and text == "uic run\n" and runs[-1][1].endswith(" uic")
    assert "starts from zero" in log[-1]
    assert len(runs) == (2 + len(lane.OP_METHODS) if settle_ok else 2)


def plausible_point(**changes):
    values = {"a": 0.3, "b": 0.7, "c": 0.0, "n.x1.n1#t": 1.2, "vdd_tx#branch": -0.004,
              "vddc_tx#branch": -0.003, "vdd_rx#branch": -0.002, "vddc_rx#branch": -0.00001}
    values.update(changes)
    return lane.implausible(values, 0.7)


def test_implausible_operating_points():
    assert plausible_point() is None
    assert "vdd_tx#branch" in plausible_point(**{"vdd_tx#branch": 16.3})
    assert "vddc_rx#branch" in plausible_point(**{"vddc_rx#branch": -0.5})
    assert plausible_point(a=0.9) == "a at 0.9 V"
    assert plausible_point(c=-0.2) == "c at -0.2 V"
    values = {"a": 0.3, "vdd_tx#branch": -0.004, "vddc_tx#branch": -0.004, "vdd_rx#branch": -0.004}
    assert lane.implausible(values, 0.7) == "no vddc_rx#branch current"
    assert lane.implausible({"vdd_tx#branch": -0.004}, 0.7) == "no node voltages"


def test_run_from_op_skips_an_impossible_point(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, ["Initial Transient Solution\n", "Initial Transient Solution\n"])
    real = lane.measure_idle.read_print
    calls = iter([dict({"a": 0.3, "vdd_tx#branch": 16.0}, **{f"{name}#branch": 0.0 for name in lane.SUPPLIES[1:]}),
                  None])
    monkeypatch.setattr(lane.measure_idle, "read_print",
                        lambda path: next(calls) or real(path))
    log = []
    text, from_op = lane.run_from_op(write_for_test, tmp_path, "x", log, 0.7)
    assert from_op and [name for name, _ in runs] == ["x_settle", "x_dc0", "x_dc1", "x"]
    assert "impossible point, vdd_tx#branch at 16 A" in log[1]


def test_run_counts_of_a_log():
    text = "No. of Data Rows : 14528\nTotal analysis time (seconds) = 1929.27\nTotal iterations = 50731\n"
    assert lane.run_counts(text) == (14528, 50731)
    assert lane.cpu_seconds(text) == pytest.approx(1929.27)
    with pytest.raises(lane.BenchError):
        lane.run_counts("No. of Data Rows : 14528\n")
    with pytest.raises(lane.BenchError):
        lane.run_counts("Total iterations = 12\n")


def test_each_method_keeps_its_node_shunt_into_the_run():
    inputs = lane.static_inputs((57, 57), (2, 7))
    sent = lane.prbs.prbs7(64)
    launches = 0.3e-9 + lane.WORD * np.arange(4)
    for method, (rshunt, line) in lane.OP_METHODS.items():
        for start in ("dc", "op"):
            deck = lane.write_deck("header.spice", "cells.spice", [], 1e-9, sent, launches, inputs, 0.5e-9,
                                   start=start, nodeset={"rxp": 0.35}, method=method, data_file="x.dat")
            assert f" rshunt={rshunt:g} " in deck
            assert line in deck.split(".control")[1]
    with pytest.raises(ValueError):
        lane.write_deck("header.spice", "cells.spice", [], 1e-9, sent, launches, inputs, 0.5e-9,
                        start="dc", nodeset={"rxp": 0.35}, method="source stepping")


def test_run_from_op_falls_back_when_the_run_loses_the_point(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, ["Initial Transient Solution\n"], run_log=OPTRAN_USED)
    log = []
    text, from_op = lane.run_from_op(write_for_test, tmp_path, "x", log, 0.7)
    assert not from_op and text == "uic run\n"
    assert [name for name, _ in runs] == ["x_settle", "x_dc0", "x", "x"]
    assert (tmp_path / "x_op.log").read_text() == OPTRAN_USED
    assert "did not repeat" in log[-2] and "starts from zero" in log[-1]


def test_run_from_op_takes_the_overlay_only_where_the_guess_has_the_node(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, ["Initial Transient Solution\n"])
    log = []
    text, from_op = lane.run_from_op(write_for_test, tmp_path, "x", log, 0.7, overlay={"a": 0.1, "zz": 0.2})
    assert from_op
    first = list(lane.OP_METHODS)[0]
    assert runs[1][1] == f"dc {first} {[('a', 0.1), ('b', 0.7)]}"
    assert "1 of them from clk_rx" in log[1]


PRINTED = """xclk.ga = 3.353021e-01
xclk.ya = 3.353022e-01
n.xclk.n1#di = 1.363418e-07
ck = 0.000000e+00
xclk.cki = 2.1e-01
"""


def test_receiver_nodes_go_under_the_lane_path():
    found = lane.receiver_nodes(PRINTED)
    assert found == {"xlane.xrx.xclk.ga": pytest.approx(0.3353021), "xlane.xrx.xclk.ya": pytest.approx(0.3353022),
                     "xlane.xrx.xclk.cki": pytest.approx(0.21)}


@pytest.mark.parametrize("text", ["", "ck = 0\n", "xclk.ga = nan\n", "xclk.ga = volts\n"])
def test_receiver_nodes_fail_on_missing_or_garbled_print(text):
    with pytest.raises(ValueError):
        lane.receiver_nodes(text)


def test_receiver_overlay_logs_a_failure_and_gives_none(monkeypatch, tmp_path):
    def fail(*args):
        raise lane.ngspice.SimulationError("no netlist")
    monkeypatch.setattr(lane.ngspice, "run", fail)
    log = []
    assert lane.receiver_overlay("header.spice", "cells.spice", tmp_path, 0.7, log) is None
    assert "not found" in log[0]
