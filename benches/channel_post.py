#!/usr/bin/env python3
"""Figures of the channel bench from its wrdata files in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.channel import (cursors, loss_db_at, pulse_error_pct,  # noqa: E402
                             pulse_response_from_s21, sdd21, worst)
from measure.ngspice import SimulationError, read_wrdata  # noqa: E402

UI = 62.5e-12
RISE = 15e-12
DELAY = 20e-12
LOSS_FREQUENCY = 8e9
AC_FILE = "channel_ac.txt"
TRAN_FILE = "channel_tran.txt"
TRACES = {"s": "short", "l": "long"}


def read_ac(folder):
    names = [f"{p}_{v}" for p in TRACES for v in ("pr", "pi", "nr", "ni", "sp", "sn")]
    data = read_wrdata(Path(folder) / AC_FILE, ["frequency"] + names)
    result = {}
    for prefix, trace in TRACES.items():
        result[trace] = sdd21(data[f"{prefix}_pr"] + 1j * data[f"{prefix}_pi"],
                              data[f"{prefix}_nr"] + 1j * data[f"{prefix}_ni"],
                              data[f"{prefix}_sp"], data[f"{prefix}_sn"])
    return data["frequency"], result


def read_tran(folder):
    names = ["s_src", "s_out", "l_src", "l_out", "xs_agg", "xs_near", "xs_far",
             "xl_agg", "xl_near", "xl_far"]
    data = read_wrdata(Path(folder) / TRAN_FILE, ["time"] + names)
    if data["time"].size < 100 or data["time"][-1] < 1e-9:
        raise SimulationError(f"{TRAN_FILE}: the transient ends at {data['time'][-1]:g} s")
    return data


def figures(folder):
    freqs, s21 = read_ac(folder)
    tran = read_tran(folder)
    t = tran["time"]
    result = {}
    errors = {}

    # loss at 8 GHz
    for trace in TRACES.values():
        result[f"{trace}_loss_db"] = loss_db_at(freqs, s21[trace], LOSS_FREQUENCY)

    # pulse against the inverse FFT of Sdd21
    for prefix, trace in TRACES.items():
        # the source swing is twice the incident wave on a matched line
        incident = np.max(tran[f"{prefix}_src"]) / 2.0
        if incident <= 0:
            raise SimulationError(f"{trace}: the pulse source never rose")
        t_ref, reference = pulse_response_from_s21(freqs, s21[trace], UI, 0.5e-12, RISE, DELAY)
        reference = incident * reference
        out = tran[f"{prefix}_out"]
        errors[trace] = pulse_error_pct(t, out, t_ref, reference)
        result[f"{trace}_pulse_error_pct"] = errors[trace]
        result[f"{trace}_pulse_peak_mv"] = 1e3 * np.max(out)
    result["pulse_error_pct"] = worst(errors)[1]

    # cursors of the long trace, as shares of its DC gain
    taps = cursors(t, tran["l_out"], UI, before=1, after=4)
    dc = taps["dc"]
    if dc <= 0:
        raise SimulationError("long: the pulse response sums to nothing")
    for name in ("pre1", "main", "post1", "post2", "post3", "post4"):
        result[f"long_cursor_{name}_pct"] = 100.0 * taps[name] / dc
    result["long_cursor_others_pct"] = 100.0 * (dc - taps["main"]) / dc

    # crosstalk of both aggressor pairs, in step, as a share of the aggressor step
    for prefix, trace in (("xs", "short"), ("xl", "long")):
        step = np.max(tran[f"{prefix}_agg"]) / 2.0
        if step <= 0:
            raise SimulationError(f"{trace}: the aggressor step never rose")
        result[f"{trace}_next_pct"] = 100.0 * np.max(np.abs(tran[f"{prefix}_near"])) / step
        result[f"{trace}_fext_pct"] = 100.0 * np.max(np.abs(tran[f"{prefix}_far"])) / step
    return result, freqs, s21


def plot(freqs, s21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = freqs <= 20e9
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for trace, colour in (("short", "tab:blue"), ("long", "tab:red")):
        gain = 20 * np.log10(np.abs(s21[trace]))
        ax.plot(freqs[band] / 1e9, gain[band], color=colour, label=f"{trace} trace")
        loss = loss_db_at(freqs, s21[trace], LOSS_FREQUENCY)
        ax.plot([LOSS_FREQUENCY / 1e9], [-loss], "o", color=colour)
        ax.annotate(f"{-loss:.2f} dB", (LOSS_FREQUENCY / 1e9, -loss),
                    textcoords="offset points", xytext=(6, 4), fontsize=8)
    ax.set_xlim(0, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("Sdd21 (dB)")
    ax.set_title("Package traces, 100 ohm differential ports", fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the wrdata files (default $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="also draw Sdd21 of both traces into this PNG")
    args = parser.parse_args()
    if not args.dir:
        print("channel_post: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 1
    try:
        result, freqs, s21 = figures(args.dir)
        if args.plot:
            plot(freqs, s21, args.plot)
    except (SimulationError, ValueError, OSError) as exc:
        print(f"channel_post: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
