#!/usr/bin/env python3
"""One PNG of the lane benches' eye plots: both modes at tt and ss, as drawn and with doubled wire loads."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

COLUMNS = [("lane", "tt", "long tt"), ("lane", "ss", "long ss"), ("lane_short", "tt", "short tt"),
           ("lane_short", "ss", "short ss")]
ROWS = [(1, "as drawn"), (2, "wires x2")]


class MontageError(RuntimeError):
    pass


def run_folder(spec_folders, bench, corner, scale):
    """The first spec folder that holds an eye plot of BENCH at CORNER and wire_scale SCALE."""
    names = [corner] if scale == 1 else [f"{corner}_wire_scale_{float(scale):.1f}", f"{corner}_wire_scale_{scale:g}"]
    for spec in spec_folders:
        for name in names:
            path = Path(spec) / bench / name / "eye.png"
            if path.exists():
                return path
    return None


def montage(spec_folders, out, note):
    figure, axes = plt.subplots(len(ROWS), len(COLUMNS), figsize=(12, 5.2))
    missing = []
    for row, (scale, row_label) in enumerate(ROWS):
        for column, (bench, corner, label) in enumerate(COLUMNS):
            axis = axes[row][column]
            axis.set_xticks([])
            axis.set_yticks([])
            path = run_folder(spec_folders, bench, corner, scale)
            if path is None:
                missing.append(f"{label} {row_label}")
                axis.text(0.5, 0.5, "not run", ha="center", va="center", transform=axis.transAxes)
            else:
                axis.imshow(mpimg.imread(path))
            axis.set_title(f"{label}, {row_label}", fontsize=9)
    figure.text(0.005, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=64, format="png")
    plt.close(figure)

    # The eyes are density plots, so a full-colour PNG of eight of them passes 200 kB.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(out, optimize=True)
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folders", nargs="+", help="spec/ folders of signoff runs, searched in order")
    parser.add_argument("--out", required=True)
    parser.add_argument("--note", required=True, help="the runs, printed under the plots")
    args = parser.parse_args(argv)
    folders = [Path(folder) for folder in args.spec_folders]
    absent = [str(folder) for folder in folders if not folder.is_dir()]
    if absent:
        print(f"eye_montage: {', '.join(absent)} missing", file=sys.stderr)
        return 1
    missing = montage(folders, args.out, args.note)
    if missing:
        print("eye_montage: no eye plot for " + ", ".join(missing), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
