import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.channel import (cursors, loss_db_at, pulse_error_pct,  # noqa: E402
                             pulse_response_from_s21, pulse_spectrum, sdd21, worst)

UI = 62.5e-12
TAU = 20e-12
DF = 0.1e9
FREQS = np.arange(0, 1e12 + DF / 2, DF)


def rc_s21(freqs):
    return 1.0 / (1.0 + 2j * np.pi * freqs * TAU)


def rc_pulse(t):
    """Unit rectangular pulse from 0 to UI through a first-order RC."""
    rising = 1.0 - np.exp(-np.clip(t, 0, None) / TAU)
    falling = (np.exp(UI / TAU) - 1.0) * np.exp(-t / TAU)
    return np.where(t < 0, 0.0, np.where(t < UI, rising, falling))


def trapezoid(t, start, rise):
    """Unit pulse like ngspice's PULSE with tr = tf = RISE and UI at half height."""
    up = np.clip((t - start) / rise, 0, 1)
    down = np.clip((t - start - UI) / rise, 0, 1)
    return up - down


# insertion loss

def test_loss_interpolates_in_db():
    freqs = np.array([0, 4e9, 8e9, 12e9])
    loss = np.array([0.0, 2.0, 6.0, 9.0])
    s21 = 10 ** (-loss / 20) * np.exp(-1j * freqs / 1e9)
    assert loss_db_at(freqs, s21, 8e9) == pytest.approx(6.0, abs=1e-9)
    assert loss_db_at(freqs, s21, 6e9) == pytest.approx(4.0, abs=1e-9)
    assert loss_db_at(freqs, np.abs(s21), 6e9) == pytest.approx(4.0, abs=1e-9)


def test_loss_sees_a_factor_of_two():
    freqs = np.array([0, 8e9, 16e9])
    s21 = np.array([1.0, 0.5, 0.25])
    assert loss_db_at(freqs, s21, 8e9) == pytest.approx(6.0206, abs=1e-3)
    assert loss_db_at(freqs, 2 * s21, 8e9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("freqs, s21, f", [
    ([], [], 8e9),
    ([0, 8e9], [1.0], 8e9),
    ([0, 8e9], [1.0, np.nan], 8e9),
    ([8e9, 0], [1.0, 0.5], 4e9),
    ([0, 4e9], [1.0, 0.5], 8e9),
    ([0, 8e9], [1.0, 0.0], 8e9),
    (["a", "b"], [1.0, 0.5], 4e9),
])
def test_loss_rejects_bad_input(freqs, s21, f):
    with pytest.raises(ValueError):
        loss_db_at(freqs, s21, f)


# Sdd21 from node voltages

def test_sdd21_of_a_matched_thru_is_one():
    # sources +1 and -1 behind 50 ohm into a thru loaded by 50 ohm per line
    assert sdd21([0.5], [-0.5], 1.0, -1.0)[0] == pytest.approx(1.0)


def test_sdd21_sign_and_scale():
    assert sdd21([-0.5], [0.5], 1.0, -1.0)[0] == pytest.approx(-1.0)
    assert sdd21([0.5], [-0.5], 0.5, -0.5)[0] == pytest.approx(2.0)
    assert sdd21([0.3], [0.3], 1.0, -1.0)[0] == pytest.approx(0.0)


def test_sdd21_rejects_bad_input():
    with pytest.raises(ValueError):
        sdd21([0.5], [-0.5], 1.0, 1.0)
    with pytest.raises(ValueError):
        sdd21([0.5, 0.4], [-0.5], 1.0, -1.0)
    with pytest.raises(ValueError):
        sdd21([], [], 1.0, -1.0)


# pulse response from S21

def test_rc_pulse_response():
    t, response = pulse_response_from_s21(FREQS, rc_s21(FREQS), UI, 0.5e-12)
    assert t[1] - t[0] == pytest.approx(0.5e-12)
    assert t[-1] + t[1] == pytest.approx(1 / DF)
    exact = rc_pulse(t)
    assert np.max(np.abs(response - exact)) < 0.005 * np.max(exact)
    assert pulse_error_pct(t, exact, t, response) < 0.5


def test_rc_pulse_response_without_dc_point():
    t, with_dc = pulse_response_from_s21(FREQS, rc_s21(FREQS), UI, 0.5e-12)
    t2, without = pulse_response_from_s21(FREQS[1:], rc_s21(FREQS[1:]), UI, 0.5e-12)
    assert np.array_equal(t, t2)
    assert np.max(np.abs(with_dc - without)) < 1e-3


def test_delay_moves_a_trapezoid():
    delay, rise, start = 100e-12, 15e-12, 20e-12
    freqs = FREQS[FREQS <= 200e9]
    s21 = np.exp(-2j * np.pi * freqs * delay)
    t, response = pulse_response_from_s21(freqs, s21, UI, 0.5e-12, rise, start)
    exact = trapezoid(t, start + delay, rise)
    assert np.max(np.abs(response - exact)) < 0.02
    # a delay of the wrong sign lands before the pulse and wraps round
    t, early = pulse_response_from_s21(freqs, np.conj(s21), UI, 0.5e-12, rise, start)
    assert pulse_error_pct(t, early, t, exact) > 50


def test_pulse_spectrum_area_and_phase():
    spectrum = pulse_spectrum(np.array([0.0, 1e9]), UI, 15e-12, 20e-12)
    assert spectrum[0] == pytest.approx(UI)
    centre = 20e-12 + (UI + 15e-12) / 2
    assert np.angle(spectrum[1]) == pytest.approx(-2 * np.pi * 1e9 * centre)


@pytest.mark.parametrize("freqs, s21", [
    (np.array([0, 1e9, 3e9, 4e9]), np.ones(4)),
    (np.array([0.5e9, 1.5e9, 2.5e9]), np.ones(3)),
    (np.array([0, 1e9, 2e9]), np.array([1 + 0.5j, 1, 1])),
    (np.array([0, 1e9]), np.array([1.0])),
    (np.array([0, 1e9, 2e9]), np.array([1.0, np.inf, 1.0])),
    (np.array([]), np.array([])),
])
def test_pulse_response_rejects_bad_grid(freqs, s21):
    with pytest.raises(ValueError):
        pulse_response_from_s21(freqs, s21, UI, 0.5e-12)


# pulse error

def test_pulse_error_catches_scale_and_shift():
    t = np.arange(0, 1e-9, 0.5e-12)
    reference = trapezoid(t, 100e-12, 15e-12)
    assert pulse_error_pct(t, reference, t, reference) == 0
    assert pulse_error_pct(t, 2 * reference, t, reference) == pytest.approx(100)
    assert pulse_error_pct(t, -reference, t, reference) == pytest.approx(200)
    late = trapezoid(t, 110e-12, 15e-12)
    assert pulse_error_pct(t, late, t, reference) == pytest.approx(66.7, abs=0.1)


def test_pulse_error_interpolates_the_reference():
    t_ref = np.arange(0, 1e-9, 0.25e-12)
    t = np.arange(0, 0.9e-9, 0.7e-12)
    assert pulse_error_pct(t, trapezoid(t, 100e-12, 15e-12),
                           t_ref, trapezoid(t_ref, 100e-12, 15e-12)) < 1e-9


@pytest.mark.parametrize("t, transient, t_ref, reference", [
    ([], [], [0, 1], [0, 1]),
    ([0, 1], [0, 1], [0, 1], [0, 0]),
    ([0, 2], [0, 1], [0, 1], [0, 1]),
    ([0, 1], [0, np.nan], [0, 1], [0, 1]),
    ([0, 1], [0], [0, 1], [0, 1]),
    ([1, 0], [0, 1], [0, 1], [0, 1]),
])
def test_pulse_error_rejects_bad_input(t, transient, t_ref, reference):
    with pytest.raises(ValueError):
        pulse_error_pct(t, transient, t_ref, reference)


# cursors and worst case

def test_cursors_of_a_known_response():
    t = np.arange(0, 1e-9, 0.5e-12)
    levels = {-1: 0.05, 0: 0.6, 1: 0.2, 2: 0.1, 3: 0.05}
    peak = 300e-12
    response = np.zeros_like(t)
    for k, v in levels.items():
        response += v * np.clip(1 - np.abs(t - peak - k * UI) / UI, 0, None)
    taps = cursors(t, response, UI, before=1, after=3)
    assert taps["main"] == pytest.approx(0.6)
    assert taps["pre1"] == pytest.approx(0.05)
    assert taps["post1"] == pytest.approx(0.2)
    assert taps["post3"] == pytest.approx(0.05)
    assert taps["dc"] == pytest.approx(1.0)


def test_cursors_need_a_long_enough_record():
    t = np.arange(0, 200e-12, 0.5e-12)
    with pytest.raises(ValueError):
        cursors(t, np.exp(-((t - 100e-12) / 20e-12) ** 2), UI, after=4)


def test_worst_in_both_orders():
    assert worst({"short": 0.5, "long": 2.0}) == ("long", 2.0)
    assert worst({"long": 0.5, "short": 2.0}) == ("short", 2.0)
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"short": float("nan"), "long": 1.0})


# ngspice's PULSE source against the pulse spectrum

RC_DECK = """* rc pulse against its ac
v1 in 0 dc 0 ac 1 pulse(0 1 20p 15p 15p 47.5p 10n)
r1 in out 1k
c1 out 0 20f
.control
set wr_singlescale
set wr_vecnames
ac lin 2001 0 200G
let sr = real(v(out))
let si = imag(v(out))
wrdata rc_ac.txt sr si
tran 0.5p 1n 0 0.5p
wrdata rc_tran.txt v(out)
echo LANE_RUN_COMPLETE
.endc
.end
"""


def test_ngspice_pulse_matches_inverse_fft(tmp_path):
    ngspice.run(RC_DECK, tmp_path, "rc")
    ac = ngspice.read_wrdata(tmp_path / "rc_ac.txt", ["frequency", "sr", "si"])
    tran = ngspice.read_wrdata(tmp_path / "rc_tran.txt", ["time", "v(out)"])
    t_ref, reference = pulse_response_from_s21(ac["frequency"], ac["sr"] + 1j * ac["si"],
                                               UI, 0.5e-12, 15e-12, 20e-12)
    assert pulse_error_pct(tran["time"], tran["v(out)"], t_ref, reference) < 1.0
    assert pulse_error_pct(tran["time"], tran["v(out)"], t_ref, 0.5 * reference) > 50


# bench post script

POST = [sys.executable, str(ROOT / "benches" / "channel_post.py")]


def test_post_fails_without_data(tmp_path):
    result = subprocess.run(POST + ["--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_post_fails_without_run_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run(POST, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "channel_ac.txt").write_text("frequency s_pr\n0 1 2\nnot numbers\n")
    (tmp_path / "channel_tran.txt").write_text("time s_out\n")
    result = subprocess.run(POST + ["--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# generated ladders

def test_generated_files_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "channel" / "generate.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True)
    for name in ("channel_short.sp", "channel_long.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "channel" / name).read_text()


def test_generated_ports_and_header():
    ports = ("vp_in vn_in vp_out vn_out a1p_in a1n_in a1p_out a1n_out "
             "a2p_in a2n_in a2p_out a2n_out")
    for name in ("short", "long"):
        text = (ROOT / "channel" / f"channel_{name}.sp").read_text()
        assert text.startswith("* Generated by channel/generate.py. Do not edit")
        assert f".subckt channel_{name} {ports}\n" in text
        for banned in ("ltra", "txl", "cpl", "rscale", "cscale"):
            assert banned not in text.lower()
