"""Per-device threshold offsets for sa_sampler instances, drawn with a fixed seed."""

import re
from pathlib import Path

import numpy as np

# threshold sigma of a one-fin device; a device of n fins gets SIGMA_ONE_FIN / sqrt(n)
SIGMA_ONE_FIN = 0.030

CELL = "sa_sampler"


class MismatchError(RuntimeError):
    pass


def netlist_lines(path, depth=0):
    """Lines of a netlist file with its .include files read in place and continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no such netlist")
    if depth > 8:
        raise MismatchError(f"{path}: includes nest too deep")
    lines = []
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words[:1] and words[0].lower() == ".include" and len(words) > 1:
            included = Path(raw.split(None, 1)[1].strip().strip("\"'"))
            if not included.is_absolute():
                included = path.parent / included
            lines += netlist_lines(included, depth + 1)
        elif raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def cell_text(netlist, cell=CELL):
    """Lines of the subcircuit CELL in the netlist file NETLIST or in a file that it includes."""
    inside, body = False, []
    for line in netlist_lines(netlist):
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1] == cell
            continue
        if inside and words[:1] == [".ends"]:
            return body
        if inside:
            body.append(line)
    raise MismatchError(f"no complete subcircuit {cell} in the netlist")


def devices(netlist, cell=CELL):
    """(name, nfin) of every transistor in CELL, in netlist order.

    Every transistor must take its delvtrand from the parameter dvt_NAME.
    """
    found = []
    for line in cell_text(netlist, cell):
        if not line[:1].lower() == "n":
            continue
        name = line.split()[0].lower()
        fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line)
        if not fins or int(fins.group(1)) < 1:
            raise MismatchError(f"{name}: no fin count")
        if not re.search(r"\bdelvtrand\s*=\s*\{\s*dvt_" + re.escape(name) + r"\s*\}", line, re.IGNORECASE):
            raise MismatchError(f"{name}: delvtrand is not set from dvt_{name}")
        found.append((name, int(fins.group(1))))
    if not found:
        raise MismatchError(f"{cell} holds no transistor")
    return found


def offsets(seed, netlist, sigma=SIGMA_ONE_FIN, cell=CELL):
    """Threshold offset in volts of every device of CELL, drawn from SEED.

    Devices are drawn in the order of their numbers (N1, N2, ...), so the same
    seed gives the same offsets however the netlister orders the lines.
    """
    if not sigma > 0:
        raise MismatchError("the offset sigma must be positive")
    found = sorted(devices(netlist, cell), key=lambda item: (len(item[0]), item[0]))
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal(len(found))
    return {name: sigma / np.sqrt(fins) * draw for (name, fins), draw in zip(found, draws)}


def instance_parameters(seed, netlist, sigma=SIGMA_ONE_FIN, cell=CELL):
    """Parameter text for an sa_sampler instance line, e.g. 'dvt_n1=1.234e-03 dvt_n2=...'."""
    return " ".join(f"dvt_{name}={value:.6e}" for name, value in offsets(seed, netlist, sigma, cell).items())


def signed_code(index):
    """Signed trim of a 6-bit sign-magnitude code (sign in bit 5); -0 is 0."""
    if not 0 <= index < 64:
        raise MismatchError(f"no trim code {index}")
    magnitude = index & 31
    return -magnitude if index & 32 else magnitude


def code_index(signed):
    """6-bit sign-magnitude code of a signed trim from -31 to +31; 0 is +0."""
    if not -31 <= signed <= 31:
        raise MismatchError(f"trim {signed} is outside -31 to +31")
    return (32 | -signed) if signed < 0 else signed


def threshold_table(measured, nominal):
    """Threshold of each of the 64 codes from a few measured ones.

    MEASURED maps signed trims to measured thresholds. Every other trim takes
    the measured threshold of the nearest measured trim (the lower on a tie)
    moved by the difference of NOMINAL, a function of the signed trim. Codes
    far from the crossing only need the right sign, which this keeps.
    """
    if not measured:
        raise MismatchError("no measured threshold")
    values = np.array([measured[k] for k in measured], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MismatchError("a measured threshold is not finite")
    table = []
    for index in range(64):
        trim = signed_code(index)
        nearest = min(measured, key=lambda k: (abs(k - trim), k))
        table.append(measured[nearest] + nominal(trim) - nominal(nearest))
    return table


def crossing(table):
    """Signed trims just below and above the change of sign of the threshold, or None if there is none."""
    trims = list(range(-31, 32))
    values = [table[code_index(t)] for t in trims]
    for low, high, first, second in zip(trims, trims[1:], values, values[1:]):
        if (first > 0) != (second > 0):
            return low, high
    return None


def parse_search(log, samplers):
    """(trim code, fail) of each sampler from the search bench's output.

    Every sampler must report once, in order, and the run must have finished.
    A time-out or a garbled or missing line raises.
    """
    found = {}
    finished = False
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["search", "finished"]:
            finished = True
        if words[:1] != ["sampler"]:
            continue
        if len(words) == 3 and words[2] == "timeout":
            raise MismatchError(f"the search of sampler {words[1]} timed out")
        if len(words) != 8 or words[2] != "trim" or words[4] != "fail" or words[6] != "cycles":
            raise MismatchError(f"garbled line: {line.strip()}")
        try:
            sampler, trim, fail = int(words[1]), int(words[3]), int(words[5])
        except ValueError:
            raise MismatchError(f"garbled line: {line.strip()}")
        if sampler in found or not 0 <= trim < 64 or fail not in (0, 1):
            raise MismatchError(f"garbled line: {line.strip()}")
        found[sampler] = (trim, bool(fail))
    if not finished:
        raise MismatchError("the search bench did not finish")
    if sorted(found) != list(range(samplers)):
        raise MismatchError(f"{len(found)} of {samplers} samplers reported")
    return [found[k] for k in range(samplers)]


def spread(offsets):
    """Sample sigma and the largest magnitude of a set of offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MismatchError("too few offsets, or one is not finite")
    return float(np.std(offsets, ddof=1)), float(np.max(np.abs(offsets)))


def next_trims(known, slope):
    """Signed trims to measure next, so that two adjacent measured trims bracket the threshold's change of sign.

    KNOWN maps measured trims to thresholds, which fall as the trim rises.
    SLOPE (positive, volts a code) stands in for the local slope until two
    trims on the same side are known. Returns the trims on either side of the
    predicted crossing that are not known yet, or nothing once the crossing is
    bracketed or lies beyond the range.
    """
    if not known or not slope > 0:
        raise MismatchError("no measured trim, or a slope that is not positive")
    trims = sorted(known)
    values = [known[t] for t in trims]
    low, high = -31, 31
    guess = None
    for (a, first), (b, second) in zip(zip(trims, values), zip(trims[1:], values[1:])):
        if (first > 0) != (second > 0):
            if b - a == 1:
                return []
            low, high = a + 1, b - 1
            guess = a + first / (first - second) * (b - a)
    if guess is None:
        side = -1 if values[-1] > 0 else 0
        base, value = trims[side], values[side]
        if (value > 0 and base == 31) or (value <= 0 and base == -31):
            return []
        local = slope
        if len(trims) > 1:
            neighbour = trims[side - 1] if side == -1 else trims[1]
            lower, upper = min(base, neighbour), max(base, neighbour)
            measured = (known[lower] - known[upper]) / (upper - lower)
            if measured > 0:
                local = measured
        guess = base + value / local
    first = min(max(int(np.floor(guess)), low), high)
    wanted = [t for t in (first, first + 1) if low <= t <= high and t not in known]
    return wanted or [t for t in range(low, high + 1) if t not in known][:1]
