#!/usr/bin/env python3
"""Link budget of the lane from the model's characterised parameters."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_params as mp  # noqa: E402
from budget import statistical as st  # noqa: E402
from measure import model_char as mc  # noqa: E402

# de-emphasis groups that lane_ctrl loads at reset
DEEMPH = {"short": 0, "long": 4}
TARGETS = (1e-12, 1e-15)


class RunLogError(ValueError):
    pass


def run_results(path):
    """Codes, trim words and de-emphasis that a model run printed in its log."""
    path = Path(path)
    if not path.exists():
        raise RunLogError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^MODEL_RESULT (\w+) (-?\d+)$", line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in ("code_pu", "code_pd", "trim0", "trim1", "deemph_long") if name not in found]
    if missing:
        raise RunLogError(f"{path}: no {', '.join(missing)}")
    return found


def series(params, kind, mode):
    return np.array([params[f"{kind}_{mode}_{k}"] for k in range(mp.PULSE_COUNT)])


def instant_of(params, mode):
    return params[f"clock_cross_{mode}_ps"] + params[f"clk_delay_{mode}_ps"]


def cursors(params, mode, pulse):
    """Pulse samples at the sampling instant plus whole UIs, every one that the record holds."""
    instant = instant_of(params, mode)
    first = int(np.ceil(-instant / mp.UI_PS))
    last = int(np.floor(((mp.PULSE_COUNT - 1) * params["pulse_step_ps"] - instant) / mp.UI_PS))
    return mc.taps_at(pulse, params["pulse_step_ps"], instant, mp.UI_PS, -first, last), -first


def worst_case(params, mode, pulse):
    """Main cursor, ISI, cost of the largest edge shifts and peak crosstalk (V) over the eye's cursors."""
    step = params["pulse_step_ps"]
    instant = instant_of(params, mode)

    def taps(values):
        return mc.taps_at(values, step, instant, mp.UI_PS, model.PRE, model.POST)

    data = taps(pulse)
    slopes = taps(mc.step_slope(pulse, step * 1e-12, mp.UI_PS * 1e-12))
    crosstalk = sum(np.abs(taps(series(params, kind, mode))).sum() for kind in ("xtalk1", "xtalk2"))
    isi = np.abs(np.delete(data, model.PRE)).sum()
    edges = model.largest_edge_shift(params) * np.abs(slopes).sum()
    return data[model.PRE], isi, edges, crosstalk


def height_lines(params, mode, codes, deemph, offsets_mv):
    """Vertical budget at the sampling instant, mVppd, in the order of the table."""
    raw = model.effective_pulse(params, mode, codes[0], codes[1], 0)
    shaped = model.effective_pulse(params, mode, codes[0], codes[1], deemph)
    every, main = cursors(params, mode, raw)
    swing = every.sum()
    cursor, isi, edges, crosstalk = worst_case(params, mode, shaped)
    worst = cursor - isi - edges - crosstalk
    plain = worst_case(params, mode, raw)
    offset = 2 * max(abs(value) for value in offsets_mv)
    noise = 2 * st.Q_1E12 * params["sampler_noise_mv"]
    return [
        ("DC swing, settled step response", 1e3 * swing),
        (f"main cursor, {20 * np.log10(every[main] / swing):.1f} dB against the swing", 1e3 * every[main]),
        (f"de-emphasis, {deemph} units on the previous bit", 1e3 * (cursor - every[main])),
        ("ISI, sum of the other cursors", -1e3 * isi),
        ("transmit edge timing, largest shift on every edge", -1e3 * edges),
        ("crosstalk, both aggressors at their peak", -1e3 * crosstalk),
        ("worst-case eye", 1e3 * worst),
        ("worst-case eye without de-emphasis", 1e3 * (plain[0] - sum(plain[1:]))),
        ("residual sampler offset, both sides", -offset),
        ("decision noise at BER 1e-12, both sides", -noise),
        ("worst-case eye after offset and noise", 1e3 * worst - offset - noise),
    ]


def offset_lines(params, trims):
    lines = []
    for sampler in (0, 1):
        added = [params[f"sampler{sampler}_added_mv_{word}"] for word in range(64)]
        word = trims[sampler]
        lines.append((f"sampler {sampler}: offset at code 0, mV", added[0]))
        lines.append((f"sampler {sampler}: trim range at +31 and -31, mV", (added[31], added[63])))
        lines.append((f"sampler {sampler}: trim {mp.sign_magnitude(word)}, residual offset, mV", added[word]))
    return lines


def timing_lines(params, mode, codes, deemph, trims):
    """Statistical eye of the worst sampler at the model's instant, with the curves for the plot."""
    phases, curves = model.statistical_eye(params, mode, codes[0], codes[1], deemph, trims)
    shifts, weights = model.edge_jitter(params)
    dj, sigma, _ = st.dual_dirac_fit(shifts, weights, model.RJ_PS)
    rj = np.hypot(model.RJ_PS, model.RJ_PS)
    eyes = model.deterministic_eyes(params, mode, codes[0], codes[1], deemph)
    lines = [
        ("worst-case eye width at zero volts", eyes["eye_worst_ui"]),
        ("PRBS7 eye width at zero volts, no crosstalk", eyes["eye_prbs7_ui"]),
        ("data edge DJ, peak to peak over five-bit histories", (shifts.max() - shifts.min()) / mp.UI_PS),
        (f"data edge DJ, dual-Dirac fit with {model.RJ_PS} ps RJ (fitted sigma {sigma:.2f} ps)", dj / mp.UI_PS),
        (f"RJ {model.RJ_PS} ps rms on data and on clock, 2 Q sigma at BER 1e-12", 2 * st.Q_1E12 * rj / mp.UI_PS),
    ]
    margins = {}
    for which, label in (("none", "no jitter"), ("dj", "DJ only"), ("total", "DJ and RJ")):
        for target in TARGETS:
            early, late = st.opening(phases, curves, which, target)
            margins[(which, target)] = (early + late) / mp.UI_PS
            lines.append((f"statistical eye at BER {target:.0e}, {label} (early + late)",
                          ((early + late) / mp.UI_PS, early / mp.UI_PS, late / mp.UI_PS)))
    return lines, phases, curves, margins, eyes


def fmt(value, digits):
    if isinstance(value, tuple):
        return " ".join(f"{v:.{digits}f}" for v in value)
    return f"{value:.{digits}f}"


def plot(path, mode, phases, curves, params_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    worst = min(range(len(curves)), key=lambda s: sum(st.margin(phases, curves[s]["total"], 1e-12)))
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=80)
    for which, label, style in (("none", "ISI, crosstalk, offset, noise", ":"), ("dj", "plus data edge DJ", "--"),
                                ("total", "plus RJ", "-")):
        axes.semilogy(phases / mp.UI_PS, np.maximum(curves[worst][which], 1e-30), style, label=label, lw=1)
    for target in TARGETS:
        axes.axhline(target, color="grey", lw=0.5)
    axes.axvline(0.0, color="grey", lw=0.5)
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("phase against the sampling instant (UI)")
    axes.set_ylabel("BER")
    axes.set_title(f"{mode} mode, sampler {worst}", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"generated by budget/link_budget.py from {params_name}", fontsize=5, color="grey")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "budget/link_budget.py"})
    plt.close(figure)


def budget(params, codes, trims, deemph_long, plots=None, params_name="model.params", out=print):
    results = {}
    for mode in mp.MODES:
        deemph = deemph_long if mode == "long" else DEEMPH["short"]
        offsets = model.residual_offsets_mv(params, trims)
        out(f"\n{mode} mode, codes {codes[0]}/{codes[1]}, de-emphasis {deemph}, "
            f"sampling instant {instant_of(params, mode):.1f} ps after launch")
        lines, phases, curves, margins, eyes = timing_lines(params, mode, codes, deemph, trims)
        out("  eye height at the sampler input (mVppd)")
        for label, value in height_lines(params, mode, codes, deemph, offsets):
            out(f"    {label:60s} {fmt(value, 1):>8s}")
        out(f"    {'PRBS7 eye, no crosstalk':60s} {eyes['eye_prbs7_mvppd']:8.1f}")
        out("  timing (UI)")
        for label, value in lines:
            out(f"    {label:60s} {fmt(value, 3)}")
        results[mode] = margins
        if plots:
            plot(Path(plots) / f"bathtub_{mode}.png", mode, phases, curves, params_name)
    out("\noffsets")
    for label, value in offset_lines(params, trims):
        out(f"    {label:60s} {fmt(value, 2)}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model.params as the model bench writes it")
    parser.add_argument("--run-log", help="model_run.log of the same run, for the codes, trims and de-emphasis found")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("PU", "PD"), help="driver codes (default: characterised)")
    parser.add_argument("--trims", type=int, nargs=2, metavar=("T0", "T1"),
                        help="signed sampler trims (default: the smallest residual offset)")
    parser.add_argument("--plots", help="folder for bathtub_short.png and bathtub_long.png")
    parser.add_argument("--run-label", help="how the plots name the run that wrote the parameters (needed with --plots)")
    args = parser.parse_args(argv)
    if args.plots and not args.run_label:
        parser.error("--plots needs --run-label")
    try:
        params = mp.read(args.params)
        codes = (int(params["char_code_pu"]), int(params["char_code_pd"]))
        trims = [model.best_trim(params, sampler) for sampler in (0, 1)]
        deemph = DEEMPH["long"]
        if args.run_log:
            found = run_results(args.run_log)
            codes = (found["code_pu"], found["code_pd"])
            trims = [found["trim0"], found["trim1"]]
            deemph = found["deemph_long"]
        if args.codes:
            codes = tuple(args.codes)
        if args.trims:
            trims = [mp.trim_word(value) for value in args.trims]
        budget(params, codes, trims, deemph, args.plots, args.run_label or Path(args.params).name)
    except (mp.ParameterError, RunLogError, st.BudgetError, mc.MeasureError, ValueError, OSError) as error:
        print(f"link budget failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
