import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import zcal_loop as zl  # noqa: E402
import zcal_measure as zm  # noqa: E402
from measure import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "zcal_loop"


def state(pu_code, pu_half=0, pd_code=0, pd_half=0, sel=0, swap=0):
    return {"pu_code": pu_code, "pu_half": pu_half, "pd_code": pd_code, "pd_half": pd_half,
            "sel": sel, "swap": swap}


# harness output

def test_request_is_read():
    result = zl.parse_harness((CASES / "request.log").read_text())
    assert result["done"] is None
    assert result["request"] == (8, state(96))
    assert len(result["strobes"]) == 9
    assert result["strobes"][0] == state(64)


def test_result_is_read():
    result = zl.parse_harness((CASES / "done.log").read_text())
    assert result["request"] is None
    assert result["done"]["zpu_code"] == 58
    assert result["done"]["zpd_code"] == 46
    assert (result["done"]["fail_pu"], result["done"]["fail_pd"]) == (0, 1)
    assert result["done"]["decisions"] == 2


@pytest.mark.parametrize("name", ["garbled.log", "error.log", "unfinished.log"])
def test_bad_harness_output_fails(name):
    with pytest.raises(zl.LoopError):
        zl.parse_harness((CASES / name).read_text())


def test_strobes_out_of_order_fail():
    with pytest.raises(zl.LoopError):
        zl.parse_harness("ZLOOP STROBE 1 64 0 0 0 0 0\nZLOOP REQUEST 1 64 0 0 0 0 0\n")


def test_replay_must_repeat_the_answered_states():
    zl.check_replay([state(64), state(64)], [state(64)])
    with pytest.raises(zl.LoopError):
        zl.check_replay([state(64), state(32)], [state(64), state(64)])
    with pytest.raises(zl.LoopError):
        zl.check_replay([state(64)], [state(64), state(64)])


def test_decisions_file_round_trip(tmp_path):
    path = tmp_path / "decisions.txt"
    zl.write_decisions(path, [1, 0, 1])
    assert path.read_text() == "1\n0\n1\n"


# the loop against the engine, with comparators of known threshold

def threshold_comparator(pu_twice, pd_twice):
    """zcal_comp's polarity: out is high when the replica node is above the reference."""
    def answer(s):
        if not s["sel"]:
            node_high = 2 * s["pu_code"] + s["pu_half"] > pu_twice
        else:
            node_high = 2 * s["pd_code"] + s["pd_half"] <= pd_twice
        return [int(node_high)] * zl.STROBES
    return answer


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harness")
    return folder, zl.build_harness(folder)


@pytest.mark.parametrize("pu_twice, pd_twice, codes", [(115, 91, (58, 46)), (91, 115, (46, 58))])
def test_loop_finds_the_threshold(harness, pu_twice, pd_twice, codes):
    folder, image = harness
    done, decisions, steps = zl.replay(zl.harness_runner(folder, image), threshold_comparator(pu_twice, pd_twice))
    assert (done["zpu_code"], done["zpd_code"]) == codes
    assert (done["fail_pu"], done["fail_pd"]) == (0, 0)
    assert done["adapt"] == 0
    assert steps == 40
    assert len(decisions) == 320


def test_old_polarity_fails_the_engine(harness):
    folder, image = harness
    done, decisions, steps = zl.replay(zl.harness_runner(folder, image, adapt=True), threshold_comparator(115, 91))
    assert (done["fail_pu"], done["fail_pd"]) == (1, 1)
    assert (done["zpu_code"], done["zpd_code"]) == (57, 57)
    assert done["adapt"] == 1


def test_inverted_comparator_fails_the_engine(harness):
    folder, image = harness
    straight = threshold_comparator(115, 91)
    done, decisions, steps = zl.replay(zl.harness_runner(folder, image),
                                       lambda s: [1 - value for value in straight(s)])
    assert (done["fail_pu"], done["fail_pd"]) == (1, 1)
    assert (done["zpu_code"], done["zpd_code"]) == (57, 57)


def test_a_step_without_eight_decisions_fails(harness):
    folder, image = harness
    with pytest.raises(zl.LoopError):
        zl.replay(zl.harness_runner(folder, image), lambda s: [1] * 7)


def test_step_limit_is_a_failure(harness):
    folder, image = harness
    with pytest.raises(zl.LoopError, match="not done"):
        zl.replay(zl.harness_runner(folder, image), threshold_comparator(115, 91), max_steps=39)


def test_garbled_decisions_stop_the_harness(harness, tmp_path):
    folder, image = harness
    run = zl.harness_runner(folder, image)
    with pytest.raises(zl.LoopError):
        run([1, 2])


# transistor run read-back

def strobe_wave(path, decisions, vdd, clock_high=True):
    time = np.arange(0, zl.strobe_times_ps()[-1] + zl.HIGH_PS + 200, 5) * 1e-12
    clock = np.zeros_like(time)
    out = np.zeros_like(time)
    for rise, value in zip(zl.strobe_times_ps(), decisions):
        high = (time >= (rise + 20) * 1e-12) & (time < (rise + zl.HIGH_PS) * 1e-12)
        clock[high] = vdd if clock_high else 0
        out[time >= (rise + 40) * 1e-12] = vdd * value
    rows = np.column_stack([time, out, clock])
    np.savetxt(path, rows, header="time v(zcal_out) v(zcal_clk)", comments="")


def test_step_decisions_are_read_at_the_strobes(tmp_path):
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    strobe_wave(tmp_path / "s.txt", pattern, 0.7)
    assert zl.step_decisions({"folder": tmp_path, "vdd": 0.7}, "s") == pattern


def test_step_decisions_need_the_clock_high(tmp_path):
    strobe_wave(tmp_path / "s.txt", [1] * 8, 0.7, clock_high=False)
    with pytest.raises(zl.LoopError):
        zl.step_decisions({"folder": tmp_path, "vdd": 0.7}, "s")


def test_step_decisions_missing_column_fails(tmp_path):
    (tmp_path / "s.txt").write_text("time v(zcal_out)\n0 0\n1e-9 0\n")
    with pytest.raises(ngspice.SimulationError):
        zl.step_decisions({"folder": tmp_path, "vdd": 0.7}, "s")


def test_clock_points_follow_the_edges():
    points = zl.clock_points(0.7).split()
    times = [float(value[:-1]) for value in points[0::2]]
    levels = dict(zip(times, map(float, points[1::2])))
    assert times == sorted(times)
    first = zl.strobe_times_ps()[0]
    assert levels[first] == 0 and levels[first + zl.EDGE_PS] == 0.7
    assert levels[first + zl.HIGH_PS] == 0.7 and levels[first + zl.HIGH_PS + zl.EDGE_PS] == 0


# resistances

def test_resistances_known_answer():
    vdd = 0.7
    # 190 ohm pull-up into 200 ohm, and a 210 ohm pull-down against it
    pad = vdd * 200 / 390
    mid = vdd * 210 / 400
    figures = zl.resistances(vdd, pad, mid, pad / 200, 202)
    assert figures["pu_ohm"] == pytest.approx(190)
    assert figures["pd_ohm"] == pytest.approx(210)
    assert figures["pu_error_pct"] == pytest.approx(-5)
    assert figures["pd_error_pct"] == pytest.approx(5)
    assert figures["pu_match_error_pct"] == pytest.approx(100 * (190 / 202 - 1))
    assert figures["pd_vs_pu_pct"] == pytest.approx(100 * (210 / 190 - 1))


def test_resistances_reject_a_dead_replica():
    with pytest.raises(zm.MeasureError):
        zl.resistances(0.7, 0.7, 0.35, 0.0, 200)


def test_printed_values():
    log = "v(zcal_pad) = 3.500000e-01\nv(xrep.zcal_mid) = 3.4e-01\ni(vrref) = 1.75e-03\n"
    values = zl.printed_values(log, ["v(zcal_pad)", "v(xrep.zcal_mid)", "i(vrref)"])
    assert values == {"v(zcal_pad)": 0.35, "v(xrep.zcal_mid)": 0.34, "i(vrref)": 1.75e-3}


@pytest.mark.parametrize("log, names", [
    ("v(zcal_pad) = 3.5e-01\n", ["v(zcal_pad)", "i(vrref)"]),
    ("v(zcal_pad) = 0.35\nv(zcal_pad) = 0.36\n", ["v(zcal_pad)"]),
    ("v(zcal_pad) = nothing\n", ["v(zcal_pad)"]),
])
def test_printed_values_missing_twice_or_garbled_fail(log, names):
    with pytest.raises(zl.LoopError):
        zl.printed_values(log, names)


# corners

def test_corner_header(tmp_path):
    header, vdd = zl.corner_header("ss", tmp_path)
    text = header.read_text()
    assert vdd == pytest.approx(0.665)
    assert "7nm_SS.pm" in text and ".temp 100" in text
    assert ".param rscale=1.15" in text and ".param rref_scale=1.01" in text
    assert zl.rref_scale({"header": header}) == pytest.approx(1.01)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(zl.LoopError):
        zl.corner_header("nokit", tmp_path)
