import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import model  # noqa: E402
import model_params as mp  # noqa: E402
from measure import eye, prbs  # noqa: E402

UI = lane.UI
TSTOP = 8e-9
SKIP_UI = 1.5e-9 / UI


def synthetic(crosstalk):
    params = {name: 0.0 for name in mp.names()}
    params.update(mp.STATED)
    params.update(vdd_v=0.7, term_ohm=100.0, char_code_pu=57, char_code_pd=57, drv_g0_pu_ms=0.0,
                  drv_gunit_pu_ms=1e3 / (50 * 72), drv_g0_pd_ms=0.0, drv_gunit_pd_ms=1e3 / (50 * 72))
    for k in range(mp.PULSE_COUNT):
        t = k * mp.PULSE_STEP_PS
        params[f"pulse_long_{k}"] = 0.4 * math.exp(-((t - 300.0) / 40.0) ** 2)
        params[f"xtalk1_long_{k}"] = crosstalk * math.exp(-((t - 250.0) / 60.0) ** 2)
    return params


def run(params, first_data):
    """A stand-in run: pads carry NRZ from FIRST_DATA, the sampler input is the model on the same streams."""
    sent = prbs.prbs7(16 * (int(TSTOP / lane.WORD) + 2))
    t = np.arange(0.0, TSTOP, 1e-12)
    slot = np.floor((t - first_data) / UI).astype(int)
    vtx = np.where(slot >= 0, sent[np.clip(slot, 0, sent.size - 1)] - 0.5, -0.5)
    count = int(math.ceil(TSTOP / UI)) + 2
    first = lane.T_CK0 + UI + 25e-12
    aggressors = [(lane.lfsr(*lane.AGGRESSORS[name], count), first) for name in ("a1", "a2")]
    vrx = model.stimulus_waveform(params, "long", 57, 57, 0, t, (sent, first_data), aggressors)
    return t, vtx, vrx, sent


@pytest.mark.parametrize("first_data", [600e-12, 631e-12])
def test_model_eye_matches_a_run_that_the_model_describes(first_data):
    params = synthetic(0.03)
    t, vtx, vrx, sent = run(params, first_data)
    measured = eye.eye(t, vrx, sent, UI, skip_ui=SKIP_UI, max_latency_ui=40)
    modelled = lane.model_stimulus_eye(params, (57, 57), 0, t, vtx, sent, TSTOP, SKIP_UI, 40)
    assert modelled["height_v"] == pytest.approx(measured["height_v"], rel=0.01)
    assert modelled["width_ui"] == pytest.approx(measured["width_ui"], abs=0.02)
    assert lane.agreement_pct(modelled["height_v"], measured["height_v"]) < 1.0
    # the model's time zero for sent bit 0 is its start at the transmit pads
    assert modelled["launch_s"] == pytest.approx(first_data, abs=0.5e-12)


def test_model_eye_carries_the_aggressors():
    quiet = synthetic(0.0)
    t, vtx, _, sent = run(quiet, 600e-12)
    clean = lane.model_stimulus_eye(quiet, (57, 57), 0, t, vtx, sent, TSTOP, SKIP_UI, 40)
    noisy = lane.model_stimulus_eye(synthetic(0.03), (57, 57), 0, t, vtx, sent, TSTOP, SKIP_UI, 40)
    # The loss lies between one full crosstalk tap and the sum of every tap's magnitude.
    taps = 0.03 * np.exp(-((np.arange(-4, 5) * 62.5) / 60.0) ** 2)
    assert taps.max() < clean["height_v"] - noisy["height_v"] <= taps.sum() + 1e-3


def test_model_eye_fails_without_pad_edges():
    params = synthetic(0.0)
    t, _, _, sent = run(params, 600e-12)
    with pytest.raises(ValueError):
        lane.model_stimulus_eye(params, (57, 57), 0, t, np.full_like(t, 0.3), sent, TSTOP, SKIP_UI, 40)


def test_model_eye_takes_the_bits_before_the_first_word_from_the_pads():
    # a pulse with a long tail, so the bits sent before the first word still reach the window
    params = synthetic(0.0)
    for k in range(mp.PULSE_COUNT):
        t = k * mp.PULSE_STEP_PS
        params[f"pulse_long_{k}"] += 0.08 * math.exp(-t / 600.0) * (t > 340.0)
    first_data = 1100e-12
    sent = prbs.prbs7(16 * (int(TSTOP / lane.WORD) + 2))
    before = int(first_data // UI) - 1
    history = np.ones(before, dtype=int)
    t = np.arange(0.0, TSTOP, 1e-12)
    stream = np.concatenate([history, sent])
    start = first_data - before * UI
    slot = np.floor((t - start) / UI).astype(int)
    vtx = np.where(slot >= 0, stream[np.clip(slot, 0, stream.size - 1)] - 0.5, 0.5)
    count = int(math.ceil(TSTOP / UI)) + 2
    aggressors = [(lane.lfsr(*lane.AGGRESSORS[name], count), lane.T_CK0 + UI + 25e-12) for name in ("a1", "a2")]
    vrx = model.stimulus_waveform(params, "long", 57, 57, 0, t, (stream, start), aggressors)
    skip = 1.3e-9 / UI
    measured = eye.eye(t, vrx, sent, UI, skip_ui=skip, max_latency_ui=40)
    modelled = lane.model_stimulus_eye(params, (57, 57), 0, t, vtx, sent, TSTOP, skip, 40)
    assert lane.agreement_pct(modelled["height_v"], measured["height_v"]) < 0.5
    # without those ones the run's first bits would look different
    bare = model.stimulus_waveform(params, "long", 57, 57, 0, t, (sent, first_data), aggressors)
    assert eye.eye(t, bare, sent, UI, skip_ui=skip, max_latency_ui=40)["height_v"] != pytest.approx(
        measured["height_v"], rel=0.01)
