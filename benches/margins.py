#!/usr/bin/env python3
"""Margin scans on the real-number model: run them at one corner, or tabulate and plot stored runs."""

import argparse
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import margins  # noqa: E402
import model_params as mp  # noqa: E402

LOGIC_SOURCES = ["rtl/bit_sync.sv", "rtl/word_adder.sv", "rtl/ocal_search.sv", "rtl/zcal_engine.sv",
                 "rtl/lane_ctrl.sv"]
MODEL_SOURCES = ["model/model_params.sv", "model/lane_model.sv", "model/zcal_replica_model.sv",
                 "model/margin_bench.sv", "model/typical_params.svh"]
MODES = ("long", "short")
SCANS = ("phase", "offset", "added")
BITS_PER_STEP = 20_000
PHASE_STEPS = 32
# The short channel's eye is about five times the long one's, so it takes a coarser step.
ADDED_STEP_MV = {"long": 5.0, "short": 20.0}
ADDED_LIMIT = 80
EXPECTED = (("tt", 1.0), ("ss", 1.0), ("ff", 1.0), ("tt", 2.0), ("ss", 2.0))
PLOT_LABELS = ("tt", "ss", "tt_wire_scale_2", "ss_wire_scale_2")


class BenchError(RuntimeError):
    pass


def cpu_of_children():
    times = os.times()
    return times.children_user + times.children_system


# Verilator build, shared by every corner

def build(build_dir, log=print):
    """Build margin_bench in BUILD_DIR unless a binary newer than every source is there."""
    sources = [ROOT / path for path in LOGIC_SOURCES + MODEL_SOURCES]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise BenchError(f"cannot build the margin bench: {', '.join(missing)} missing")
    binary = build_dir / "margin_bench"
    if binary.exists() and binary.stat().st_mtime > max(path.stat().st_mtime for path in sources):
        log(f"margin bench: reusing {binary}")
        return binary, 0.0
    build_dir.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-O1", "-j", "2", "-CFLAGS", "-O0", "--timescale", "1ps/1fs",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{ROOT / 'model'}", f"-I{ROOT / 'rtl'}",
               "--top-module", "margin_bench", "--Mdir", str(build_dir / "obj"), "-o", str(binary)]
    command += [str(ROOT / path) for path in LOGIC_SOURCES + MODEL_SOURCES if path.endswith(".sv")]
    before = cpu_of_children()
    result = subprocess.run(command, cwd=build_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (build_dir / "verilator.log").write_text(result.stdout)
    if result.returncode != 0 or not binary.exists():
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError(f"Verilator build failed:\n{tail}")
    spent = cpu_of_children() - before
    log(f"margin bench: Verilator build {spent:.1f} CPU s")
    return binary, spent


# one scan in one mode

def run_scan(binary, folder, params_path, mode, scan, bits, phase_steps, log=print):
    command = [str(binary), f"+model_params={params_path}", f"+mode={mode}", f"+scan={scan}",
               f"+bits_per_step={bits}", f"+phase_steps={phase_steps}", f"+added_step_mv={ADDED_STEP_MV[mode]}",
               f"+added_limit={ADDED_LIMIT}"]
    before = cpu_of_children()
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    spent = cpu_of_children() - before
    path = folder / f"{scan}_{mode}.log"
    path.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError(f"the {scan} scan in {mode} mode failed (exit {result.returncode}):\n{tail}")
    parsed = margins.parse_log(result.stdout)
    if parsed["assertions"] != 0:
        raise BenchError(f"the {scan} scan in {mode} mode had {parsed['assertions']} model assertion failures")
    if parsed["trained"]["mode"] != mode:
        raise BenchError(f"the {scan} scan trained in {parsed['trained']['mode']} mode, not {mode}")
    log(f"margin bench: {scan} scan, {mode} mode, {spent:.1f} CPU s")
    return parsed, spent


def trim_curve(params, sampler):
    """Voltage in mV that each signed trim code adds at SAMPLER, from the characterised curve."""
    return {mp.sign_magnitude(word): params[f"sampler{sampler}_added_mv_{word}"] for word in range(64)}


def analyse(parsed, params, mode):
    """Windows of one mode's scans, keyed by scan name."""
    out = {}
    trained = parsed["phase"]["trained"]
    for scan, run in parsed.items():
        if run["trained"] != trained:
            raise BenchError(f"{mode} mode trained to {run['trained']} for the {scan} scan and {trained} before")
    phase = parsed["phase"]["scans"][f"phase_{mode}"]
    window = margins.passing_window(phase["errors"], phase["position"], 0.0, period=mp.UI_PS)
    out["phase"] = {"window": window.__dict__, "ui": window.width / mp.UI_PS, "errors": phase["errors"],
                    "position_ps": phase["position"], "bits": min(phase["bits"])}
    for sampler in (0, 1):
        code = mp.sign_magnitude(trained[f"trim{sampler}"])
        curve = trim_curve(params, sampler)
        trim = parsed["offset"]["scans"][f"offset{sampler}_{mode}"]
        window = margins.passing_window(trim["errors"], trim["position"], code)
        low_mv, high_mv = margins.offset_edges_mv(window, curve, code)
        out[f"offset{sampler}"] = {"window": window.__dict__, "trained_code": code, "low_mv": low_mv,
                                   "high_mv": high_mv, "errors": trim["errors"], "code": trim["position"],
                                   "added_mv": [curve[int(c)] - curve[code] for c in trim["position"]],
                                   "bits": min(trim["bits"])}
        added = parsed["added"]["scans"][f"added{sampler}_{mode}"]
        window = margins.passing_window(added["errors"], added["position"], 0.0)
        out[f"added{sampler}"] = {"window": window.__dict__, "errors": added["errors"],
                                  "position_mv": added["position"], "bits": min(added["bits"])}
    return out


def run_corner(args, log=print):
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = Path(args.params).resolve()
    if not params_path.is_file():
        raise BenchError(f"no parameter file {params_path}")
    params = mp.read(params_path)
    binary, build_cpu = build(Path(args.build).resolve(), log)
    result = {"label": args.label, "corner": args.corner, "wire_scale": args.wire_scale,
              "params": str(params_path), "params_run": args.params_run,
              "params_md5": hashlib.md5(params_path.read_bytes()).hexdigest(), "commit": commit_of_worktree(),
              "bits_per_step": args.bits, "phase_steps": args.phase_steps, "added_step_mv": ADDED_STEP_MV,
              "build_cpu_s": build_cpu, "modes": {}, "cpu_s": {}}
    for mode in MODES:
        parsed = {}
        for scan in SCANS:
            parsed[scan], spent = run_scan(binary, folder, params_path, mode, scan, args.bits, args.phase_steps, log)
            result["cpu_s"][f"{scan}_{mode}"] = spent
        result["modes"][mode] = {"trained": parsed["phase"]["trained"], **analyse(parsed, params, mode)}
    (folder / "margins.json").write_text(json.dumps(result, indent=1))
    return result


# tables and plots

def edge_text(value, is_open, unit_format):
    return unit_format.format(value) + ("*" if is_open else "")


def window_cell(window, text):
    """TEXT of an open window, or 'closed' where the trained setting itself failed."""
    return text(window) if window["steps"] else "closed"


def edges_cell(window, unit_format, separator=" / "):
    return window_cell(window, lambda w: edge_text(w["low"], w["open_low"], unit_format) + separator
                       + edge_text(w["high"], w["open_high"], unit_format))


def widest_cell(scan):
    window = margins.widest_window(scan["errors"], scan["position_ps"], period=mp.UI_PS)
    if window is None:
        return "none"
    return f"{window.width / mp.UI_PS:.3f} UI at {window.centre:+.1f} ps"


def commit_of_worktree():
    """Short commit of the worktree, marked when the scanned sources differ from it."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
        if result.returncode != 0:
            raise BenchError(f"git {' '.join(args)} failed")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "model", "rtl", "benches/margins.py", "measure/margins.py")
    return commit + (" with uncommitted changes" if changed else "")


def report(results, doc_path, plot_dir):
    results = sorted(results, key=lambda r: (r["wire_scale"], ["tt", "ss", "ff"].index(r["corner"])
                                             if r["corner"] in ("tt", "ss", "ff") else 9))
    if not results:
        raise BenchError("no margin results to report")
    bits = {r["bits_per_step"] for r in results}
    steps = {r["phase_steps"] for r in results}
    if len(bits) != 1 or len(steps) != 1:
        raise BenchError("the stored runs differ in bits per step or phase steps")
    bits, steps = bits.pop(), steps.pop()
    step_mv = results[0]["added_step_mv"]
    if any(r["added_step_mv"] != step_mv for r in results):
        raise BenchError("the stored runs differ in their added offset steps")

    def column(r):
        return r["corner"] if r["wire_scale"] == 1 else f"{r['corner']} at wire_scale {r['wire_scale']:g}"

    lines = ["# Margin scans", "",
             "Generated by `benches/margins.py report` from the runs of `make margins` listed below. Do not edit by hand.", "",
             "After training from reset, the logic runs PRBS7 on the real-number model (`model/lane_model.sv` "
             "with `rtl/`, top `model/margin_bench.sv`) and we count the checker's errors over a fixed number "
             f"of bits at every step. Every step checks at least {bits} bits, and a step passes only with no "
             "error at all. Each mode is trained afresh for each scan and found the same codes and trims every time.", "",
             f"The phase scan moves the sampling instant of both samplers in {steps} steps of 1/{steps} UI across one UI, "
             "from half a UI early to one step short of half a UI late. The scan is circular because a whole UI "
             "only slips every bit, which the self-synchronising checker does not see. The window is the run of "
             "passing steps around the trained instant, and its width is the number of passing steps times the step. "
             "The edges are the outermost passing steps against the trained instant, "
             "so the margin to the nearer edge is the smaller of the two. A window is closed where the trained "
             "setting itself fails, and the widest passing run anywhere in the UI then shows where the eye is.", "",
             "The offset scan writes every signed trim code of one sampler into the TRIM register while the other "
             "sampler keeps its calibrated code. Its edges are given in codes and, through the trim curve that "
             "the model bench characterised on the transistor sampler, in mV added against the calibrated code. "
             "Where no code fails, the edge lies beyond the trim range and is marked so.", "",
             f"The trim range does not close the eye, so a third scan adds an offset at one sampler input "
             f"(the model's `offset0_mv` and `offset1_mv`) at the calibrated trims, stepped out from zero on each side "
             f"until a step fails, in steps of {step_mv['long']:g} mV in long mode and {step_mv['short']:g} mV in short mode. "
             "Its edges are the outermost passing offsets.", "",
             "## Parameter files", "",
             "| column | written by | md5 of model.params | scanned on commit |", "|---|---|---|---|"]
    for r in results:
        lines.append(f"| {column(r)} | {r['params_run']} | `{r['params_md5'][:12]}` | {r['commit']} |")
    stored = {(r["corner"], r["wire_scale"]) for r in results}
    missing = [f"{corner} at wire_scale {scale:g}" if scale != 1 else corner
               for corner, scale in EXPECTED if (corner, scale) not in stored]
    if missing:
        lines += ["", "No scan is stored for " + ", ".join(missing) + "."]

    for mode in MODES:
        lines += ["", f"## {mode.capitalize()} mode", "",
                  "| figure | " + " | ".join(column(r) for r in results) + " |",
                  "|---|" + "---|" * len(results)]

        def row(name, cell):
            lines.append(f"| {name} | " + " | ".join(cell(r["modes"][mode]) for r in results) + " |")

        row("codes pu / pd, trims 0 / 1", lambda m: f"{m['trained']['code_pu']} / {m['trained']['code_pd']}, "
            f"{mp.sign_magnitude(m['trained']['trim0'])} / {mp.sign_magnitude(m['trained']['trim1'])}")
        row("phase window (UI)", lambda m: window_cell(m["phase"]["window"], lambda w: f"{m['phase']['ui']:.3f}"))
        row("phase edges (ps)", lambda m: edges_cell(m["phase"]["window"], "{:+.1f}"))
        row("phase centre (ps)", lambda m: window_cell(m["phase"]["window"], lambda w: f"{w['centre']:+.1f}"))
        row("margin to the nearer phase edge (UI)", lambda m: window_cell(
            m["phase"]["window"], lambda w: f"{margins.edge_margin(margins.Window(**w), 0.0) / mp.UI_PS:.3f}"))
        row("widest passing run, anywhere in the UI", lambda m: widest_cell(m["phase"]))
        for sampler in (0, 1):
            key = f"offset{sampler}"
            row(f"sampler {sampler} trim window (codes)",
                lambda m, key=key: window_cell(m[key]["window"], lambda w: f"{w['steps']}, ")
                + (edges_cell(m[key]["window"], "{:+.0f}", " to ") if m[key]["window"]["steps"] else ""))
            row(f"sampler {sampler} trim edges (mV)",
                lambda m, key=key: window_cell(m[key]["window"], lambda w: edge_text(m[key]["low_mv"], w["open_low"], "{:+.1f}")
                                               + " / " + edge_text(m[key]["high_mv"], w["open_high"], "{:+.1f}")))
            key = f"added{sampler}"
            row(f"sampler {sampler} added offset edges (mV)", lambda m, key=key: edges_cell(m[key]["window"], "{:+.0f}"))
    lines += ["", "An asterisk marks an edge that the scan did not reach, because every step out to the end of its range passed."]

    lines += ["", "## Worst windows", "",
              "| column | narrowest phase window | smallest margin to a phase edge | narrowest added offset window |",
              "|---|---|---|---|"]
    for r in results:
        phase = {mode: margins.Window(**r["modes"][mode]["phase"]["window"]) for mode in MODES}
        added = {f"sampler {s}, {mode}": margins.Window(**r["modes"][mode][f"added{s}"]["window"])
                 for mode in MODES for s in (0, 1)}
        phase_name, phase_window = margins.worst(phase)
        added_name, added_window = margins.worst(added)
        nearest = {mode: margins.edge_margin(w, 0.0) for mode, w in phase.items()}
        near_mode = min(nearest, key=nearest.get)
        near_text = "closed" if nearest[near_mode] < 0 else f"{nearest[near_mode] / mp.UI_PS:.3f} UI"
        added_text = (f"{added_window.low:+.0f} to {added_window.high:+.0f} mV" if added_window.steps else "closed")
        phase_text = f"{phase_window.width / mp.UI_PS:.3f} UI" if phase_window.steps else "closed"
        lines.append(f"| {column(r)} | {phase_text} ({phase_name}) | "
                     f"{near_text} ({near_mode}) | {added_text} ({added_name}) |")

    lines += ["", "## CPU", "",
              "CPU seconds of each model run (one scan in one mode, training included). The runs share one "
              "Verilator build. Its CPU is given in the column of the run that made it, and a run that found it "
              "already built says reused.", "",
              "| scan | " + " | ".join(column(r) for r in results) + " |", "|---|" + "---|" * len(results)]
    for scan in SCANS:
        for mode in MODES:
            lines.append(f"| {scan}, {mode} | " + " | ".join(f"{r['cpu_s'][f'{scan}_{mode}']:.0f}" for r in results) + " |")
    lines.append("| Verilator build | " + " | ".join(f"{r['build_cpu_s']:.0f}" if r["build_cpu_s"] else "reused"
                                                     for r in results) + " |")

    lines += ["", "![phase scans](../plots/margin_phase.png)", "", "![offset scans](../plots/margin_offset.png)", ""]
    Path(doc_path).write_text("\n".join(lines))
    plot(results, Path(plot_dir))


def plot(results, plot_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [r for r in results if r["label"] in PLOT_LABELS]
    if not shown:
        raise BenchError("no tt or ss run to plot")
    plot_dir.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for axis, mode in zip(axes, MODES):
        for r in shown:
            scan = r["modes"][mode]["phase"]
            floor = 1.0 / scan["bits"]
            rate = [max(e / scan["bits"], floor) for e in scan["errors"]]
            axis.semilogy([p / 62.5 for p in scan["position_ps"]], rate, marker=".", label=r["label"].replace("_", " "))
        axis.set_title(f"{mode} mode", fontsize=9)
        axis.set_xlabel("sampling phase against the trained instant (UI)", fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("checker errors per bit (none: 1/bits)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(plot_dir / "margin_phase.png", dpi=90)
    plt.close(figure)

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
    for axis, mode in zip(axes, MODES):
        for r in shown:
            for sampler in (0, 1):
                scan = r["modes"][mode][f"added{sampler}"]
                floor = 1.0 / scan["bits"]
                rate = [max(e / scan["bits"], floor) for e in scan["errors"]]
                line, = axis.semilogy(scan["position_mv"], rate, marker=".",
                                      label=f"{r['label'].replace('_', ' ')}, sampler {sampler}")
                trim = r["modes"][mode][f"offset{sampler}"]
                axis.semilogy(trim["added_mv"], [max(e / trim["bits"], floor) for e in trim["errors"]],
                              marker="x", markersize=3, linestyle="none", color=line.get_color())
        low = min(r["modes"][mode][f"offset{s}"]["low_mv"] for r in shown for s in (0, 1))
        high = max(r["modes"][mode][f"offset{s}"]["high_mv"] for r in shown for s in (0, 1))
        axis.axvspan(low, high, color="0.9", zorder=0)
        axis.set_title(f"{mode} mode (x: trim codes, shaded: trim range)", fontsize=9)
        axis.set_xlabel("offset added at the sampler input (mV)", fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("checker errors per bit (none: 1/bits)", fontsize=8)
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(plot_dir / "margin_offset.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run every scan in both modes at one corner")
    run.add_argument("--params", required=True, help="model.params of the corner")
    run.add_argument("--params-run", required=True, help="the run that wrote the parameter file")
    run.add_argument("--corner", required=True)
    run.add_argument("--wire-scale", type=float, default=1.0)
    run.add_argument("--label", required=True)
    run.add_argument("--folder", required=True)
    run.add_argument("--build", default=str(ROOT / "build" / "margins" / "verilator"))
    run.add_argument("--bits", type=int, default=BITS_PER_STEP)
    run.add_argument("--phase-steps", type=int, default=PHASE_STEPS)
    tabulate = commands.add_parser("report", help="write the margin document and plots from stored runs")
    tabulate.add_argument("results", nargs="+", help="margins.json of each run")
    tabulate.add_argument("--doc", default=str(ROOT / "doc" / "margins.md"))
    tabulate.add_argument("--plots", default=str(ROOT / "plots"))
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            result = run_corner(args)
            for mode in MODES:
                m = result["modes"][mode]
                print(f"{args.label} {mode}: phase window {m['phase']['ui']:.3f} UI, "
                      f"added offset windows {m['added0']['window']['low']:+.0f}/{m['added0']['window']['high']:+.0f} "
                      f"and {m['added1']['window']['low']:+.0f}/{m['added1']['window']['high']:+.0f} mV")
        else:
            results = [json.loads(Path(path).read_text()) for path in args.results]
            report(results, args.doc, args.plots)
    except (BenchError, margins.MarginError, mp.ParameterError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"margin bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
