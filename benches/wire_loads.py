#!/usr/bin/env python3
"""Records the doubled-wire-load runs and writes doc/wire_loads.md from their spec tables."""

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "wires2"
CONFIG = ROOT / "signoff" / "lane.toml"
DOC = ROOT / "doc" / "wire_loads.md"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RECORD_KEYS = {"commit", "dirty", "date", "command"}
ORDER = ["blocks", "lanes", "short"]
CORNERS = ["tt", "ss", "ff"]

# Lane figures shown for every run of a lane bench, whether or not a row
# judges them there (the short-mode rows are judged at tt alone)
LANE_FIGURES = [
    ("errors", "errors", "bits"),
    ("bits", "compared", "bits"),
    ("eye_height_mv", "eye height", "mVppd"),
    ("eye_width_ui", "eye width", "UI"),
    ("sampling_margin_ps", "sampling margin", "ps"),
    ("height_agreement_pct", "height agreement", "%"),
    ("width_agreement_pct", "width agreement", "%"),
]
LANE_BENCHES = ["lane", "lane_short"]


class RunError(Exception):
    pass


def record_path(folder):
    return folder.parent / f"{folder.name}.run.json"


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


# Run records

def start_record(folder, command):
    record = {
        "commit": git("rev-parse", "HEAD").strip(),
        "dirty": bool(git("status", "--porcelain", "--untracked-files=no").strip()),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "command": command,
    }
    path = record_path(folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def finish_record(folder, status):
    record = read_record(folder)
    record["exit_status"] = status
    record["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record_path(folder).write_text(json.dumps(record, indent=1) + "\n")


def read_record(folder):
    path = record_path(folder)
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: no readable run record ({error})")
    if not isinstance(record, dict) or not RECORD_KEYS <= record.keys():
        raise RunError(f"{path}: the record lacks {sorted(RECORD_KEYS - set(record))}")
    return record



# Configuration

def load_specs(config, root=None):
    """Row name to row, over the configuration and its includes."""
    root = root or config.parent.parent
    specs = {}

    def load(path):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"{path}: unreadable configuration ({error})")
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(root / include)
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec

    load(config)
    return specs


def labels(specs):
    """Row label in spec/table.md to row name."""
    names = {}
    for name, spec in specs.items():
        label = spec.get("about", name)
        if label in names:
            raise RunError(f"rows {names[label]} and {name} share the label '{label}'")
        names[label] = name
    return names


# Spec tables

def read_table(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: unreadable ({error})")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().split("|")]
        if len(cells) != len(TABLE_HEADER) + 2 or cells[0] or cells[-1]:
            raise RunError(f"{path}:{number}: not a row of the spec table: {line!r}")
        cells = cells[1:-1]
        if number == 1:
            if cells != TABLE_HEADER:
                raise RunError(f"{path}: header {cells} is not {TABLE_HEADER}")
        elif number == 2:
            if not all(re.fullmatch(r"-{3,}", cell) for cell in cells):
                raise RunError(f"{path}:2: no separator line")
        else:
            rows.append(dict(zip(TABLE_HEADER, cells)))
    if len(lines) < 2:
        raise RunError(f"{path}: no spec table")
    if not rows:
        raise RunError(f"{path}: the spec table has no rows")
    return rows


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"{path}: unreadable ({error})")
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {VALUES_HEADER}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise RunError(f"{path}:{number}: value {entry['value']!r} is not a number")
        if not entry["row"] or not entry["where"]:
            raise RunError(f"{path}:{number}: no row name or place")
        entry["corner"] = entry["where"].split()[0]
        values.append(entry)
    return values


def read_run(folder, names, specs):
    """Rows of one finished run folder, each with its figures by place."""
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    rows = {}
    for line in table:
        if line["Row"] not in names:
            raise RunError(f"{folder}: table row '{line['Row']}' is in no row of the configuration")
        rows[names[line["Row"]]] = {"table": line, "values": [], "printed": False}
    for entry in values:
        if entry["row"] not in rows:
            raise RunError(f"{folder}: values.csv has row {entry['row']}, which its table lacks")
        rows[entry["row"]]["values"].append(entry)

    # signoff leaves every value of a row out of values.csv when one of its runs gave none
    for row, found in rows.items():
        if not found["values"] and (folder / "spec" / specs[row]["figure"].partition(".")[0]).is_dir():
            found["values"] = printed_figures(folder, specs[row]["figure"])
            found["printed"] = True
    return rows


def place(name):
    """'tt_wire_scale_2.0' as signoff names a run folder, to 'tt wire_scale=2.0' as its tables do."""
    corner, _, rest = name.partition("_")
    settings = re.findall(r"([a-z][a-z_]*?)_(-?[0-9][0-9.e+-]*)(?:_|$)", rest)
    if "_".join(f"{key}_{value}" for key, value in settings) != rest:
        raise RunError(f"run folder {name} is not CORNER or CORNER_NAME_VALUE")
    return " ".join([corner] + [f"{key}={value}" for key, value in settings])


def printed_figures(folder, figure):
    """FIGURE (BENCH.NAME) as the bench printed it in every run of a run folder, by place."""
    bench, _, name = figure.partition(".")
    runs = [path for path in (folder / "spec" / bench).glob("*") if path.is_dir()]
    runs.sort(key=lambda path: (CORNERS.index(path.name.split("_")[0]) if path.name.split("_")[0] in CORNERS
                                else len(CORNERS), path.name))
    if not runs:
        raise RunError(f"{folder}: no runs of bench {bench}")
    found = []
    pattern = re.compile(rf"^{re.escape(name)} = (.*)$")
    for run in runs:
        try:
            text = (run / "command.log").read_text()
        except OSError as error:
            raise RunError(f"{run}: no readable command.log ({error})")
        values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
        if len(values) > 1:
            raise RunError(f"{run}/command.log prints {name} {len(values)} times")
        value = None
        if values:
            try:
                value = float(values[0])
            except ValueError:
                raise RunError(f"{run}/command.log: {name} = {values[0]!r} is not a number")
        where = place(run.name)
        found.append({"row": None, "where": where, "corner": where.split()[0], "value": value})
    return found


def limit_text(spec):
    parts = [f"at least {spec['min']:g}"] if "min" in spec else []
    parts += [f"at most {spec['max']:g}"] if "max" in spec else []
    return ", ".join(parts)


def stopped_run(folder, specs):
    """Lines for a run that was stopped before signoff wrote its table: each bench's printed figures."""
    out = ["The run was stopped before signoff wrote its table, so no row was judged. The figures are the "
           "benches' own printed lines, and none marks a run that was stopped before it printed one.", "",
           "| Row | Where | Figure | Unit | Limit |", "|---|---|---|---|---|"]
    skipped = []
    for row, spec in specs.items():
        bench = spec["figure"].partition(".")[0]
        if not (folder / "spec" / bench).is_dir():
            continue
        try:
            entries = printed_figures(folder, spec["figure"])
        except RunError:
            skipped.append(row)
            continue
        for entry in entries:
            figure = "none" if entry["value"] is None else number(entry["value"]) + " (printed)"
            out.append(f"| {row} | {entry['where']} | {figure} | {spec.get('unit', '')} | {limit_text(spec)} |")
    if skipped:
        out += ["", f"Rows whose bench was stopped mid-run: {', '.join(skipped)}."]
    return out + [""]


def lane_figures(folder):
    """Lines of the lane benches' own figures in a run folder, one table for each lane bench that ran."""
    out = []
    for bench in LANE_BENCHES:
        if not (folder / "spec" / bench).is_dir():
            continue
        columns = [printed_figures(folder, f"{bench}.{name}") for name, _, _ in LANE_FIGURES]
        out += [f"Figures that bench {bench} printed, judged by a row or not:", "",
                "| Where | " + " | ".join(f"{label} ({unit})" for _, label, unit in LANE_FIGURES) + " |",
                "|---|" + "---|" * len(LANE_FIGURES)]
        for index, first in enumerate(columns[0]):
            cells = [entries[index]["value"] for entries in columns]
            out.append(f"| {first['where']} | "
                       + " | ".join("none" if value is None else number(value) for value in cells) + " |")
        out.append("")
    return out


def read_ci(folder):
    """Figure by row name and corner from a CI run at wire_scale 1."""
    figures = {}
    for entry in read_values(folder / "spec" / "values.csv"):
        if entry["where"] != entry["corner"]:
            raise RunError(f"{folder}: place '{entry['where']}' of {entry['row']} is not a bare corner")
        figures[entry["row"], entry["corner"]] = entry["value"]
    return figures


# Document

def run_folders(runs):
    if not runs.is_dir():
        raise RunError(f"{runs}: no run folder")
    names = {path.name for path in runs.iterdir() if path.is_dir()}
    names |= {path.name[: -len(".run.json")] for path in runs.glob("*.run.json")}
    if not names:
        raise RunError(f"{runs}: no run folder")
    return sorted(names, key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name))


def number(value):
    return f"{value:.5g}"


def render(runs, config, ci=None, ci_commit=None):
    specs = load_specs(config)
    names = labels(specs)
    baseline = read_ci(ci) if ci else None
    out = [
        "# Wire loads",
        "",
        "Generated by benches/wire_loads.py from the run folders under build/wires2 (make wires2); "
        "edit the generator, not this file.",
        "",
        "Nothing analog is drawn on this kit, so the step that stands for layout doubles every "
        "wire-load estimate (wire_scale = 2). Every block bench, the model bench and the lanes "
        "are run with `--at wire_scale=2` at tt, ss and ff, and lane_short also runs at ss and ff "
        "both as drawn and doubled (make short-corners), because CI runs short mode at tt alone. "
        "The figure is what signoff wrote in the run's spec/values.csv, "
        "and the status is signoff's for the whole row over the run's places (spec/table.md). "
        "A figure marked (printed) is the bench's own line in the run's command.log, because "
        "signoff leaves every value of a row out of values.csv when one of its runs gave none, "
        "and none means that the run printed no figure. "
        "Below the rows of a lane run, its errors, compared bits, eye, sampling margin and model "
        "agreement are given as the bench printed them at every place, since some rows judge "
        "them at tt alone. "
        "A folder other than blocks, lanes and short holds a rerun of one bench, and its record "
        "gives the commit that it ran on. The document holds only the runs whose folders were "
        "there when it was written, and the runs of earlier designs are in its git history.",
        "",
        "Which doubled loads cost the long-mode eye at ss, one group of wires at a time, was measured "
        "on a deck of the transmit die driven with a stored lane run's words and phases. Those runs "
        "and the resizes that followed are in the design notes (Transmit eye at doubled wire loads). "
        "ser_mux4's internal nets and the 30 um pre-driver wires that it drives cost the most, then "
        "sst_slice's internal nets.",
        "",
    ]
    if baseline is not None:
        source = f"the CI run of commit {ci_commit}" if ci_commit else "the CI run"
        out += [f"The wire_scale 1 column is {source} in {ci}, blank where that run has no figure.", ""]

    for name in run_folders(runs):
        folder = runs / name
        record = read_record(folder)
        out += [f"## {name}", ""]
        out += [
            "| Run | |",
            "|---|---|",
            f"| Commit | {record['commit']}{' (tree dirty)' if record['dirty'] else ''} |",
            f"| Started | {record['date']} |",
            f"| Command | `{record['command']}` |",
        ]
        if "exit_status" not in record:
            out += ["", "This run had not finished when the file was written.", ""]
            continue
        out += [f"| Finished | {record.get('finished', '')} |", f"| Exit status | {record['exit_status']} |", ""]

        # a run ended by a signal (exit status 128 and up) has no table; any other run must have one
        if record["exit_status"] >= 128 and not (folder / "spec" / "table.md").exists():
            out += stopped_run(folder, specs)
            try:
                out += lane_figures(folder)
            except RunError as error:
                out += [f"The lane figures could not be read ({error}).", ""]
            continue
        rows = read_run(folder, names, specs)
        header = "| Row | Where | Figure | Unit |"
        rule = "|---|---|---|---|"
        if baseline is not None:
            header += " wire_scale 1 |"
            rule += "---|"
        out += [header + " Limit | Row status |", rule + "---|---|"]
        for row, found in rows.items():
            line = found["table"]
            entries = found["values"] or [None]
            for entry in entries:
                figure = ""
                if entry and entry["value"] is not None:
                    figure = number(entry["value"]) + (" (printed)" if found["printed"] else "")
                elif entry:
                    figure = "none"
                cells = [row, entry["where"] if entry else "", figure, line["Unit"]]
                if baseline is not None:
                    old = baseline.get((row, entry["corner"])) if entry else None
                    cells.append(number(old) if old is not None else "")
                cells += [line["Limit"], line["Status"]]
                out.append("| " + " | ".join(cells) + " |")
        missed = [row for row, found in rows.items() if not found["table"]["Status"].startswith("met")]
        out += ["", f"Rows not met: {', '.join(missed)}." if missed else "Every row is met.", ""]
        out += lane_figures(folder)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    start = commands.add_parser("start", help="record the commit, date and command of a run about to start")
    start.add_argument("folder", type=Path)
    start.add_argument("command", nargs=argparse.REMAINDER)
    finish = commands.add_parser("finish", help="add a run's exit status to its record")
    finish.add_argument("folder", type=Path)
    finish.add_argument("status", type=int)
    write = commands.add_parser("write", help="write the document from every run folder found")
    write.add_argument("--runs", type=Path, default=RUNS)
    write.add_argument("--config", type=Path, default=CONFIG)
    write.add_argument("--ci", type=Path, default=None, help="a CI run folder at wire_scale 1, for comparison")
    write.add_argument("--ci-commit", default=None, help="the commit that the CI run folder was made from")
    write.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)

    try:
        if args.action == "start":
            command = args.command[1:] if args.command[:1] == ["--"] else args.command
            if not command:
                raise RunError("no command given")
            start_record(args.folder, " ".join(command))
        elif args.action == "finish":
            finish_record(args.folder, args.status)
        else:
            args.doc.write_text(render(args.runs, args.config, args.ci, args.ci_commit))
    except RunError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
