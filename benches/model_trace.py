#!/usr/bin/env python3
"""Plot a training trace written by the model bench (+trace=FILE) against time from reset."""

import argparse
import sys
from pathlib import Path

import numpy as np


def read_trace(path):
    zcal, ocal, link = [], [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) < 2:
            raise ValueError(f"{path} line {number}: too short")
        if fields[1] == "zcal" and len(fields) == 8:
            zcal.append([float(fields[0])] + [int(f) for f in fields[2:]])
        elif fields[1] == "ocal" and len(fields) == 6:
            ocal.append([float(fields[0])] + [int(f) for f in fields[2:]])
        elif fields[1] == "link" and len(fields) == 2:
            link = float(fields[0])
        else:
            raise ValueError(f"{path} line {number}: not a trace line")
    if not zcal or not ocal:
        raise ValueError(f"{path}: no impedance or no offset calibration steps")
    return np.array(zcal), np.array(ocal), link


def signed(words):
    words = words.astype(int)
    return np.where(words & 32, -(words & 31), words & 31)


def plot(trace, png, title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    zcal, ocal, link = read_trace(trace)
    figure = Figure(figsize=(7.5, 5.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(3, 1, sharex=True, gridspec_kw={"height_ratios": [3, 3, 1.4]})

    # replica codes: pull-up while zcal_sel is low, pull-down after
    time = zcal[:, 0]
    halves = zcal[:, 5].astype(int)
    pu = zcal[:, 3] + 0.5 * (halves >> 1)
    pd = zcal[:, 4] + 0.5 * (halves & 1)
    axes[0].step(time, pu, where="post", label="pull-up replica code")
    axes[0].step(time, np.where(zcal[:, 1] == 1, pd, np.nan), where="post", label="pull-down replica code")
    axes[0].set_ylabel("code")
    axes[0].legend(loc="lower right", fontsize=8)

    time_o = ocal[:, 0]
    axes[1].step(time_o, signed(ocal[:, 1]), where="post", label="trim0")
    axes[1].step(time_o, signed(ocal[:, 2]), where="post", linestyle="--", label="trim1")
    axes[1].set_ylabel("trim code")
    axes[1].legend(loc="center left", fontsize=8)

    # each decision stream on its own band, high for a one
    axes[2].plot(time, 4 + 0.8 * zcal[:, 6], ".", markersize=2)
    axes[2].plot(time_o, 2 + 0.8 * ocal[:, 3], ".", markersize=2)
    axes[2].plot(time_o, 0.8 * ocal[:, 4], ".", markersize=2)
    axes[2].set_yticks([4.4, 2.4, 0.4], ["zcal_out", "sampler 0", "sampler 1"], fontsize=8)
    axes[2].set_ylim(-0.4, 5.2)
    axes[2].set_xlabel("time from reset (us)")
    if link is not None:
        for ax in axes:
            ax.axvline(link, color="grey", linewidth=0.8, linestyle="--")
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("--title", default="model training trace")
    args = parser.parse_args(argv)
    try:
        plot(args.trace, args.png, args.title)
    except (OSError, ValueError) as error:
        print(f"model trace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
