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
            args.doc.write_text(render(args.runs, args.config, args.ci))
    except RunError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
