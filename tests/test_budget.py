import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_params as mp  # noqa: E402
from budget import link_budget  # noqa: E402
from budget import statistical as st  # noqa: E402
from measure import model_char as mc  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = mp.UI_PS
STEP = mp.PULSE_STEP_PS
FIRST = 64


def rectangle(amplitude=0.4):
    # one UI of AMPLITUDE on the stored grid, centred on the instant below
    pulse = np.zeros(mp.PULSE_COUNT)
    pulse[FIRST:FIRST + 16] = amplitude
    return pulse


INSTANT = (FIRST + 7.5) * STEP


def clean_tub(shifts=(0.0,), weights=(1.0,), sigma=1.0, offsets=(0.0,), noise=0.0, crosstalk=()):
    return st.sampler_bathtubs(rectangle(), list(crosstalk), STEP, INSTANT, UI, 4, 12, list(offsets), noise,
                               list(shifts), list(weights), sigma)


def opening(phases, curves, target=1e-12, which="total"):
    return sum(st.opening(phases, curves, which, target))


def test_q_values():
    assert st.Q_1E12 == pytest.approx(7.03, abs=0.01)
    assert st.Q_1E15 == pytest.approx(7.94, abs=0.01)


@pytest.mark.parametrize("sigma", [0.5, 1.0, 2.0])
def test_random_jitter_alone_gives_the_closed_form(sigma):
    phases, curves = clean_tub(sigma=sigma)
    assert opening(phases, curves) == pytest.approx(UI - 2 * st.Q_1E12 * sigma, abs=0.05)
    assert opening(phases, curves, 1e-15) == pytest.approx(UI - 2 * st.Q_1E15 * sigma, abs=0.05)
    early, late = st.opening(phases, curves, "total", 1e-12)
    assert early == pytest.approx(late, abs=0.05)
    # without jitter the clean eye is exactly one UI wide
    assert opening(phases, curves, which="none") == pytest.approx(UI, abs=0.1)


def test_dual_dirac_jitter_shifts_the_bathtub_by_exactly_its_spacing():
    sigma = 1.0
    phases, narrow = clean_tub(shifts=(-1.0, 1.0), weights=(0.5, 0.5), sigma=sigma)
    _, wide = clean_tub(shifts=(-3.0, 3.0), weights=(0.5, 0.5), sigma=sigma)
    assert opening(phases, narrow) - opening(phases, wide) == pytest.approx(4.0, abs=0.05)
    # each Dirac holds half of the edges, so its tail reaches 1e-12 at twice that on one Dirac
    assert opening(phases, wide) == pytest.approx(UI - 6.0 - 2 * sigma * norm.isf(2e-12), abs=0.05)


def test_late_edges_move_the_bathtub_late():
    phases, plain = clean_tub()
    _, late = clean_tub(shifts=(2.0,), weights=(1.0,))
    early_plain, late_plain = st.opening(phases, plain, "total", 1e-12)
    early_moved, late_moved = st.opening(phases, late, "total", 1e-12)
    assert early_moved == pytest.approx(early_plain - 2.0, abs=0.05)
    assert late_moved == pytest.approx(late_plain + 2.0, abs=0.05)


def test_dual_dirac_fit_recovers_its_input():
    dj, sigma, centre = st.dual_dirac_fit([-1.5, 1.5], [0.5, 0.5], 0.7)
    assert dj == pytest.approx(3.0, abs=0.01)
    assert sigma == pytest.approx(0.7, abs=0.01)
    assert centre == pytest.approx(0.0, abs=0.01)
    # a late pair moves the centre and keeps the spacing
    dj, sigma, centre = st.dual_dirac_fit([0.5, 2.5], [0.5, 0.5], 0.7)
    assert (dj, centre) == pytest.approx((2.0, 1.5), abs=0.01)


def test_two_cursors_give_four_levels_and_the_worst_eye():
    volts, pmf = st.cursor_distribution([[0.2, -0.1]], 0.01)
    mass = {round(v, 3): p for v, p in zip(volts, pmf[0]) if p > 1e-12}
    assert mass == pytest.approx({-0.15: 0.25, -0.05: 0.25, 0.05: 0.25, 0.15: 0.25})
    # a main cursor of 1 leaves the worst eye of its own less both magnitudes
    lowest_one = 0.5 - max(mass)
    assert 2 * lowest_one == pytest.approx(mc.worst_eye_height([1.0, 0.2, -0.1], 0), abs=1e-9)
    # a shift between bins keeps its mean
    volts, pmf = st.cursor_distribution([[0.013]], 0.01)
    assert (volts * pmf[0]).sum() == pytest.approx(0.0, abs=1e-12)
    assert (volts ** 2 * pmf[0]).sum() >= 0.0065 ** 2


def test_isolated_bit_errors_against_the_four_patterns():
    # main 0.4 with neighbours 0.05 and 0.03, two more cursors 0.1 and -0.06, 30 mV noise
    taps = np.array([[0.0, 0.05, 0.4, 0.03, 0.1, -0.06]])
    noise, offset = 0.03, 0.004
    signal = 0.5 * (0.4 - 0.05 - 0.03)
    levels = [0.5 * (a * 0.1 + b * -0.06) for a in (1, -1) for b in (1, -1)]
    one = np.mean([norm.cdf((-signal - offset - level) / noise) for level in levels])
    zero = np.mean([norm.sf((signal - offset - level) / noise) for level in levels])
    errors = st.isolated_bit_errors(taps, 2, np.zeros((1, 0)), [offset, -offset], noise)
    assert errors[0][0] == pytest.approx(0.5 * (one + zero), rel=0.02)
    # the offset's sign moves the error between ones and zeros, not the mean
    assert errors[1][0] == pytest.approx(errors[0][0], rel=1e-6)
    assert errors[0][0] > 1e-6
    assert st.isolated_bit_errors(taps, 2, np.zeros((1, 0)), [0.0], noise)[0][0] < errors[0][0]


def test_worst_sampler_is_taken_in_either_order():
    crosstalk = [0.02 * np.roll(rectangle(1.0), 3)]
    phases, first = clean_tub(offsets=(0.002, 0.03), noise=0.001, crosstalk=crosstalk)
    _, second = clean_tub(offsets=(0.03, 0.002), noise=0.001, crosstalk=crosstalk)
    _, alone = clean_tub(offsets=(0.03,), noise=0.001, crosstalk=crosstalk)
    _, small = clean_tub(offsets=(0.002,), noise=0.001, crosstalk=crosstalk)
    assert opening(phases, first) == pytest.approx(opening(phases, second), abs=1e-9)
    assert opening(phases, first) == pytest.approx(opening(phases, alone), abs=1e-9)
    assert opening(phases, small) > opening(phases, alone)


def test_edge_history_gives_the_jitter_distribution():
    names = mc.EDGE_NAMES
    coefficients = dict.fromkeys(names, 0.0)
    coefficients.update(edge_rise_ps=1.0, edge_same3_ps=0.5)
    shifts, weights = st.edge_shift_distribution([coefficients[n] for n in names], mc.EDGE_MEMORY, mc.edge_terms)
    assert dict(zip(shifts, weights)) == pytest.approx({-0.5: 0.25, 0.5: 0.5, 1.5: 0.25})
    # a swapped sign moves every shift the other way
    coefficients.update(edge_rise_ps=-1.0, edge_same3_ps=-0.5)
    shifts, _ = st.edge_shift_distribution([coefficients[n] for n in names], mc.EDGE_MEMORY, mc.edge_terms)
    assert list(shifts) == pytest.approx([-1.5, -0.5, 0.5])


def synthetic():
    params = {name: 0.0 for name in mp.names()}
    params.update(mp.STATED)
    params.update(vdd_v=0.7, term_ohm=100.0, char_code_pu=57, char_code_pd=57, drv_gunit_pu_ms=1e3 / (50 * 72),
                  drv_gunit_pd_ms=1e3 / (50 * 72), clock_cross_long_ps=INSTANT - 30.0, clk_delay_long_ps=30.0)
    for k, value in enumerate(rectangle()):
        params[f"pulse_long_{k}"] = value
    return params


def test_model_margin_takes_the_stated_jitter_on_both_edges():
    eye = model.model_eye(synthetic(), "long", 57, 57, 0, (0, 0))
    rj = np.hypot(model.RJ_PS, model.RJ_PS)
    assert eye["ber_margin_ui"] == pytest.approx((UI - 2 * st.Q_1E12 * rj) / UI, abs=0.003)
    assert eye["ber_margin_1e15_ui"] == pytest.approx((UI - 2 * st.Q_1E15 * rj) / UI, abs=0.003)


def test_model_margin_takes_the_residual_offset_of_the_trim_found():
    params = synthetic()
    for word in range(64):
        params[f"sampler1_added_mv_{word}"] = 150.0 - 10.0 * (word & 31)
    trimmed = model.model_eye(params, "long", 57, 57, 0, (0, 15))["ber_margin_ui"]
    untrimmed = model.model_eye(params, "long", 57, 57, 0, (0, 0))["ber_margin_ui"]
    assert model.best_trim(params, 1) == 15
    assert trimmed > untrimmed


def test_missing_or_garbled_parameters_fail(tmp_path, capsys):
    assert link_budget.main([str(tmp_path / "none.params")]) == 1
    assert link_budget.main([str(CASES / "budget_garbled.params")]) == 1
    assert "no number" in capsys.readouterr().err
    assert link_budget.main([str(CASES / "budget_short.params")]) == 1
    assert "lack" in capsys.readouterr().err


def test_run_log_needs_every_result(tmp_path):
    with pytest.raises(link_budget.RunLogError, match="trim1"):
        link_budget.run_results(CASES / "budget_run_partial.log")
    with pytest.raises(link_budget.RunLogError, match="missing"):
        link_budget.run_results(tmp_path / "model_run.log")


def test_bathtub_refuses_bad_input():
    with pytest.raises(st.BudgetError):
        st.bathtub([0.0, 1.0, 3.0], [1.0, 0.0, 1.0], [0.0], [1.0], 0.5)
    with pytest.raises(st.BudgetError):
        st.bathtub([0.0, 1.0, 2.0], [1.0, 0.0, 1.0], [0.0, 1.0], [0.5, 0.6], 0.5)
    phases = np.linspace(-1.0, 1.0, 21)
    with pytest.raises(st.BudgetError, match="open at the end"):
        st.margin(phases, np.zeros(21), 1e-12)
    assert st.margin(phases, np.ones(21), 1e-12) == (0.0, 0.0)
