"""Node voltages and supply currents of an operating point printed by ngspice."""

import math
import re
from pathlib import Path

from measure.clock import MeasureError

LINE = re.compile(r"^(\S+) = (\S+)$")


def read_print(path):
    """Read the 'name = value' lines that `print all > FILE` wrote after an op.

    Every non-blank line must be such a pair with a finite value, and a name
    may appear once.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def mid_nodes(values, vdd, prefixes, low=0.2, high=0.8):
    """Names under PREFIXES whose voltage lies strictly between LOW and HIGH of VDD.

    Device-internal nodes (names holding '#') and branch currents are left out.
    At least one node must fall under the prefixes, so a renamed net cannot
    pass by matching nothing.
    """
    chosen = {name: value for name, value in values.items()
              if "#" not in name and not name.startswith("i(") and not name.endswith("#branch")
              and any(name == prefix or name.startswith(prefix) for prefix in prefixes)}
    if not chosen:
        raise MeasureError(f"no node matches {', '.join(prefixes)}")
    return sorted(name for name, value in chosen.items() if low * vdd < value < high * vdd)


def supply_draw(values, supplies):
    """Current in uA that each named supply delivers, from its printed branch current.

    ngspice counts a source's branch current into its positive terminal, so a
    supply that feeds the circuit prints a negative value. Every supply must
    have been printed.
    """
    draw = {}
    for name in supplies:
        key = f"{name}#branch"
        if key not in values:
            raise MeasureError(f"no current printed for supply {name}")
        draw[name] = -1e6 * values[key]
    if not draw:
        raise MeasureError("no supplies named")
    return draw
