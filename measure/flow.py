"""Figures from the logic's OpenROAD flow run and from flow/sta.tcl."""

import json
import math
import re
from pathlib import Path

SLACK_LINE = re.compile(r"^worst (setup|hold) slack: (-?\d+(?:\.\d+)?) (ns|ps)\s*$")
CORNER_LINE = re.compile(r"^corner: (\S+)\s*$")
PARASITICS_LINE = re.compile(r"^parasitics: (.+?)\s*$")
VIOLATIONS_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
UNIT_NS = {"ns": 1.0, "ps": 1e-3}


class FlowError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing file {path}")
    return path.read_text(errors="replace")


def single(pattern, lines, what):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise FlowError(f"expected one {what} line, found {len(found)}")
    return found[0]


def sta_slacks(path, corner):
    """Return worst setup and hold slack in ns, and the parasitics' source, from one sta.tcl log."""
    lines = read_text(path).splitlines()
    if "sta done" not in (line.strip() for line in lines):
        raise FlowError(f"{path}: the timing run did not finish")

    named = single(CORNER_LINE, lines, "'corner: NAME'").group(1)
    if named != corner:
        raise FlowError(f"{path}: asked for the {corner} corner, the run timed {named}")
    parasitics = single(PARASITICS_LINE, lines, "'parasitics: SOURCE'").group(1)

    slacks = {}
    for check in ("setup", "hold"):
        start = f"worst {check} slack:"
        candidates = [line for line in lines if line.startswith(start)]
        if len(candidates) != 1:
            raise FlowError(f"{path}: expected one '{start}' line, found {len(candidates)}")
        match = SLACK_LINE.match(candidates[0])
        if not match or match.group(1) != check:
            raise FlowError(f"{path}: unreadable line '{candidates[0]}'")
        value = float(match.group(2)) * UNIT_NS[match.group(3)]
        if not math.isfinite(value):
            raise FlowError(f"{path}: unreadable line '{candidates[0]}'")
        slacks[check] = value
    return {"setup_ns": slacks["setup"], "hold_ns": slacks["hold"], "parasitics": parasitics}


def route_violations(path):
    """Return the violation count that detailed routing ended with, from the route log."""
    lines = read_text(path).splitlines()
    done = [number for number, line in enumerate(lines) if line.strip() == ROUTE_DONE]
    if not done:
        raise FlowError(f"{path}: detailed routing did not complete")

    # Antenna repair can route again after the first completion, so only the last pass counts.
    last = done[-1]
    start = done[-2] + 1 if len(done) > 1 else 0
    count = None
    for number, line in enumerate(lines):
        if "Number of violations" not in line or "DRT-0199" not in line:
            continue
        match = VIOLATIONS_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}: unreadable line '{line.strip()}'")
        if number > last:
            raise FlowError(f"{path}: a routing pass after the last completion did not finish")
        if number >= start:
            count = int(match.group(1))
    if count is None:
        raise FlowError(f"{path}: no violation count in the last routing pass")
    return count


def area_utilisation(path):
    """Return (cell area in um2, utilisation in %) from the final report's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from error

    values = {}
    for key in ("finish__design__instance__area", "finish__design__instance__utilization"):
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} is {value!r}")
        values[key] = float(value)

    area = values["finish__design__instance__area"]
    utilisation = values["finish__design__instance__utilization"]
    # The metric is a fraction, so a value above 1 is a percentage or a broken report.
    if area <= 0 or not 0 < utilisation <= 1:
        raise FlowError(f"{path}: area {area} um2 and utilisation {utilisation} are out of range")
    return area, 100 * utilisation
