"""Passing windows of margin scans and the margin bench's log."""

import math
import re
from dataclasses import dataclass


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    """Run of error-free steps around the trained setting.

    low and high are the outermost passing positions, unwrapped so that low <= anchor <= high.
    width is the number of passing steps times the step. open_low and open_high are set where
    the scan ended on that side before any step failed.
    """
    steps: int
    low: float
    high: float
    width: float
    centre: float
    open_low: bool
    open_high: bool


def _count(value):
    if isinstance(value, bool):
        raise MarginError(f"error count {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MarginError(f"error count {value!r} is not a number") from None
    if not math.isfinite(number) or number < 0 or number != int(number):
        raise MarginError(f"error count {value!r} is not a count")
    return int(number)


def _grid(positions):
    try:
        values = [float(p) for p in positions]
    except (TypeError, ValueError):
        raise MarginError("step positions must be numbers") from None
    if len(values) < 2:
        raise MarginError("a scan needs at least two steps")
    if not all(math.isfinite(v) for v in values):
        raise MarginError("step positions must be finite")
    step = (values[-1] - values[0]) / (len(values) - 1)
    if step <= 0:
        raise MarginError("step positions must increase")
    for k, value in enumerate(values):
        if abs(value - (values[0] + k * step)) > 1e-3 * step:
            raise MarginError(f"step {k} at {value} is off the even grid of {step}")
    return values, step


def passing_window(errors, positions, anchor, period=None):
    """Window of ERRORS (one count per step at POSITIONS) that holds the step at ANCHOR.

    With PERIOD the scan is circular and its steps must cover exactly one period, so a window
    can run off one end and continue at the other. A failing anchor step gives an empty window.
    """
    counts = [_count(e) for e in errors]
    values, step = _grid(positions)
    if len(counts) != len(values):
        raise MarginError(f"step count mismatch: {len(counts)} error counts for {len(values)} positions")
    n = len(values)

    if period is not None:
        if abs(period - n * step) > 1e-3 * step:
            raise MarginError(f"circular scan of {n} steps of {step} does not cover its period {period}")
        offset = (anchor - values[0]) % period
    else:
        offset = anchor - values[0]
    position = offset / step
    index = round(position)
    if abs(position - index) > 1e-3 or (period is None and not 0 <= index < n):
        raise MarginError(f"anchor {anchor} is not a step of the scan")
    index %= n
    origin = values[index] if period is None else values[0] + offset

    if counts[index] > 0:
        return Window(0, origin, origin, 0.0, origin, False, False)

    def passing(k):
        if period is not None:
            return counts[k % n] == 0
        return 0 <= k < n and counts[k] == 0

    below = 0
    while below < n - 1 and passing(index - below - 1):
        below += 1
    above = 0
    while below + above < n - 1 and passing(index + above + 1):
        above += 1

    if period is not None:
        if below + above == n - 1:
            # every step passed: no edge on either side
            below = (n - 1) // 2
            above = n - 1 - below
            open_low = open_high = True
        else:
            open_low = open_high = False
    else:
        open_low = index - below == 0
        open_high = index + above == n - 1
    low = origin - below * step
    high = origin + above * step
    return Window(below + above + 1, low, high, (below + above + 1) * step, 0.5 * (low + high),
                  open_low, open_high)


def widest_window(errors, positions, period=None):
    """Widest run of passing steps anywhere in the scan, or None when every step fails.

    Windows are anchored at each passing step in turn, and the first of equal widths is kept.
    """
    best = None
    for position, count in zip(positions, [_count(e) for e in errors]):
        if count:
            continue
        window = passing_window(errors, positions, position, period)
        if best is None or window.width > best.width:
            best = window
    if best is None:
        values, _ = _grid(positions)
        if len(errors) != len(values):
            raise MarginError(f"step count mismatch: {len(errors)} error counts for {len(values)} positions")
        return None
    if period is not None:
        # bring the centre back into the scanned UI
        turns = math.floor((best.centre - float(positions[0])) / period)
        shift = -turns * period
        best = Window(best.steps, best.low + shift, best.high + shift, best.width, best.centre + shift,
                      best.open_low, best.open_high)
    return best


def worst(windows):
    """(name, window) of the narrowest of WINDOWS, a mapping of name to Window; the first on a tie."""
    if not windows:
        raise MarginError("no windows to compare")
    best = None
    for name, window in windows.items():
        if best is None or window.width < best[1].width:
            best = (name, window)
    return best


def edge_margin(window, anchor):
    """Distance from ANCHOR to the nearer outermost passing step of WINDOW, or -1 when it is empty."""
    if window.steps == 0:
        return -1.0
    return min(anchor - window.low, window.high - anchor)


def offset_edges_mv(window, curve_mv, trained_code):
    """Offsets in mV at the outermost passing codes of WINDOW, against the trained code.

    CURVE_MV maps every signed trim code to the voltage that it adds.
    """
    try:
        base = curve_mv[trained_code]
        low = curve_mv[int(round(window.low))]
        high = curve_mv[int(round(window.high))]
    except KeyError as error:
        raise MarginError(f"trim curve has no code {error}") from None
    return low - base, high - base


# margin bench log

SCAN = re.compile(r"^MARGIN_SCAN (\w+) (\d+) (\d+)$")
STEP = re.compile(r"^MARGIN_STEP (\w+) (\d+) (-?\d+(?:\.\d+)?) (\d+) (\d+)$")
TRAINED = re.compile(r"^MARGIN_TRAINED (long|short) (\d+) (\d+) (\d+) (\d+)$")
ASSERTIONS = re.compile(r"^MARGIN_ASSERTIONS (\d+)$")
COMPLETE = "MARGIN_RUN_COMPLETE"


def parse_log(text):
    """Scans, training and assertion count of one margin bench run.

    Returns {'trained': {...}, 'assertions': n, 'scans': {name: {'bits_wanted', 'index',
    'position', 'errors', 'bits'}}}. Every MARGIN line must parse, every scan must carry exactly
    its declared steps, each with at least the bits asked for, and the run must have ended.
    """
    scans = {}
    trained = None
    assertions = None
    complete = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("MARGIN"):
            continue
        if line == COMPLETE:
            complete = True
            continue
        if match := SCAN.match(line):
            name = match.group(1)
            if name in scans:
                raise MarginError(f"line {number}: scan {name} declared twice")
            scans[name] = {"steps": int(match.group(2)), "bits_wanted": int(match.group(3)), "rows": {}}
        elif match := STEP.match(line):
            name, index = match.group(1), int(match.group(2))
            if name not in scans:
                raise MarginError(f"line {number}: step of undeclared scan {name}")
            rows = scans[name]["rows"]
            if index in rows or index >= scans[name]["steps"]:
                raise MarginError(f"line {number}: step {index} of {name} repeated or out of range")
            rows[index] = (float(match.group(3)), int(match.group(4)), int(match.group(5)))
        elif match := TRAINED.match(line):
            if trained is not None:
                raise MarginError(f"line {number}: second training result")
            trained = {"mode": match.group(1), "code_pu": int(match.group(2)), "code_pd": int(match.group(3)),
                       "trim0": int(match.group(4)), "trim1": int(match.group(5))}
        elif match := ASSERTIONS.match(line):
            assertions = int(match.group(1))
        else:
            raise MarginError(f"line {number}: cannot read {line!r}")

    if not complete:
        raise MarginError("the margin run stopped before its end marker")
    if trained is None:
        raise MarginError("the margin run gave no training result")
    if assertions is None:
        raise MarginError("the margin run gave no assertion count")
    if not scans:
        raise MarginError("the margin run holds no scan")
    out = {}
    for name, scan in scans.items():
        rows = scan["rows"]
        if len(rows) != scan["steps"]:
            raise MarginError(f"step count mismatch in {name}: {len(rows)} of {scan['steps']} steps")
        ordered = [rows[k] for k in range(scan["steps"])]
        short = [k for k, row in enumerate(ordered) if row[2] < scan["bits_wanted"]]
        if short:
            raise MarginError(f"{name} step {short[0]} checked fewer than {scan['bits_wanted']} bits")
        out[name] = {"bits_wanted": scan["bits_wanted"],
                     "position": [row[0] for row in ordered],
                     "errors": [row[1] for row in ordered],
                     "bits": [row[2] for row in ordered]}
    return {"trained": trained, "assertions": assertions, "scans": out}
