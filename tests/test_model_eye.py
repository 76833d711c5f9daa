import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
import model_params as mp  # noqa: E402


def synthetic(peak_ps=300.0, width_ps=30.0, amplitude=0.4):
    params = {name: 0.0 for name in mp.names()}
    params.update(mp.STATED)
    params.update(vdd_v=0.7, term_ohm=100.0, char_code_pu=57, char_code_pd=57,
                  drv_g0_pu_ms=0.0, drv_gunit_pu_ms=1e3 / (50 * 72), drv_g0_pd_ms=0.0,
                  drv_gunit_pd_ms=1e3 / (50 * 72), clock_cross_long_ps=peak_ps - 30.0, clk_delay_long_ps=30.0)
    for k in range(mp.PULSE_COUNT):
        t = k * mp.PULSE_STEP_PS
        params[f"pulse_long_{k}"] = amplitude * math.exp(-((t - peak_ps) / width_ps) ** 2)
    return params


def test_effective_pulse_deemphasis():
    params = synthetic()
    plain = model.effective_pulse(params, "long", 57, 57, 0)
    raw = np.array([params[f"pulse_long_{k}"] for k in range(mp.PULSE_COUNT)])
    assert plain == pytest.approx(raw)
    shaped = model.effective_pulse(params, "long", 57, 57, 4)
    share = 4 / 72
    assert shaped.max() == pytest.approx((1 - share) * raw.max(), rel=1e-3)
    # the post-cursor goes negative one UI after the peak
    peak = int(np.argmax(raw))
    assert shaped[peak + 16] == pytest.approx((1 - share) * raw[peak + 16] - share * raw[peak], rel=1e-6)


def test_effective_pulse_scales_with_impedance():
    params = synthetic()
    # a stronger driver (more units) gives a larger swing into the 100 ohm load
    strong = model.effective_pulse(params, "long", 80, 80, 0).max()
    weak = model.effective_pulse(params, "long", 40, 40, 0).max()
    assert strong > weak
    z = lambda units: 50 * 72 / units
    assert strong / weak == pytest.approx((50 + z(55)) / (50 + z(95)), rel=1e-6)


def test_model_eye_of_a_clean_pulse():
    # a pulse narrower than a UI leaves an eye as high as the pulse; the stored grid of
    # 3.9 ps takes up to a few per cent off a peak this sharp
    eye = model.model_eye(synthetic(width_ps=20.0), "long", 57, 57, 0)
    assert eye["eye_prbs7_mvppd"] == pytest.approx(400.0, rel=0.02)
    assert eye["eye_worst_mvppd"] == pytest.approx(400.0, rel=0.02)
    assert 0.6 < eye["eye_prbs7_ui"] < 1.0
    # a wide pulse spreads into its neighbours and closes the worst case first
    wide = model.model_eye(synthetic(width_ps=45.0), "long", 57, 57, 0)
    assert wide["eye_worst_mvppd"] < wide["eye_prbs7_mvppd"] < 400.0


def test_stimulus_waveform_adds_each_bit_and_each_aggressor():
    params = synthetic()
    for kind in ("xtalk1", "xtalk2"):
        for k in range(mp.PULSE_COUNT):
            params[f"{kind}_long_{k}"] = 0.0
    params["xtalk1_long_100"] = 0.02
    step = mp.PULSE_STEP_PS * 1e-12
    time = np.arange(0.0, 3e-9, step)
    ui = mp.UI_PS * 1e-12
    idle = (np.zeros(4, dtype=int), 0.0)

    # one 1 among 0s: the pulse, less half the sum of the pulses of its neighbours
    bits = np.array([0, 0, 1, 0, 0])
    wave = model.stimulus_waveform(params, "long", 57, 57, 0, time, (bits, 0.0), [idle, idle])
    peak = int(round(300e-12 / step))
    near, far = math.exp(-(62.5 / 30) ** 2), math.exp(-(125 / 30) ** 2)
    assert wave[peak + 32] == pytest.approx(0.5 * 0.4 - 0.5 * 0.4 * 2 * (near + far), abs=5e-4)

    # a late launch moves the waveform by exactly that much
    late = model.stimulus_waveform(params, "long", 57, 57, 0, time, (bits, 2 * ui), [idle, idle])
    assert late[peak + 64] == pytest.approx(wave[peak + 32], abs=1e-9)

    # the first aggressor's 1 adds its response, its 0 takes it off
    quiet = model.stimulus_waveform(params, "long", 57, 57, 0, time, (np.zeros(1, dtype=int), 2e-9),
                                    [(np.array([1]), 0.0), idle])
    assert quiet[100] == pytest.approx(0.5 * 0.02)
    quiet = model.stimulus_waveform(params, "long", 57, 57, 0, time, (np.zeros(1, dtype=int), 2e-9),
                                    [(np.array([0]), 0.0), idle])
    assert quiet[100] == pytest.approx(-0.5 * 0.02)


def test_stimulus_waveform_refuses_bad_streams():
    params = synthetic()
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="two aggressor"):
        model.stimulus_waveform(params, "long", 57, 57, 0, time, (np.array([0, 1]), 0.0), [])
    with pytest.raises(ValueError, match="0 and 1"):
        model.stimulus_waveform(params, "long", 57, 57, 0, time, (np.array([0, 2]), 0.0),
                                [(np.array([0]), 0.0), (np.array([1]), 0.0)])


def test_late_edges_move_the_stimulus_and_close_the_eye():
    params = synthetic()
    for kind in ("xtalk1", "xtalk2"):
        for k in range(mp.PULSE_COUNT):
            params[f"{kind}_long_{k}"] = 0.0
    step = mp.PULSE_STEP_PS * 1e-12
    time = np.arange(0.0, 3e-9, step)
    idle = (np.zeros(4, dtype=int), 0.0)
    bits = np.array([0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1])
    plain = model.stimulus_waveform(params, "long", 57, 57, 0, time, (bits, 0.0), [idle, idle])
    # the rise into bit 6 follows six zeros: rise plus every same-bit term
    params.update(edge_rise_ps=1.0, edge_same3_ps=0.5)
    late = model.stimulus_waveform(params, "long", 57, 57, 0, time, (bits, 0.0), [idle, idle])
    edge = int(round((6 * 62.5 + 300.0 - 31.25) / mp.PULSE_STEP_PS))
    slope = (plain[edge + 1] - plain[edge - 1]) / (2 * step)
    assert slope > 0
    # 1.5 ps late on a rising slope: lower by the slope times the shift
    assert late[edge] - plain[edge] == pytest.approx(-slope * 1.5e-12, rel=0.05)
    # the eye at the model's instant closes when the edges move with their history
    eye_plain = model.model_eye(synthetic(width_ps=45.0), "long", 57, 57, 0)
    moved = synthetic(width_ps=45.0)
    moved.update(edge_same3_ps=2.0, edge_same4_ps=2.0)
    eye_moved = model.model_eye(moved, "long", 57, 57, 0)
    assert eye_moved["eye_prbs7_mvppd"] < eye_plain["eye_prbs7_mvppd"]
    assert eye_moved["eye_worst_mvppd"] < eye_plain["eye_worst_mvppd"]
