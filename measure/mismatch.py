"""Per-device threshold offsets for sa_sampler instances, drawn with a fixed seed."""

import re
from pathlib import Path

import numpy as np

# threshold sigma of a one-fin device; a device of n fins gets SIGMA_ONE_FIN / sqrt(n)
SIGMA_ONE_FIN = 0.030

CELL = "sa_sampler"


class MismatchError(RuntimeError):
    pass


def cell_text(netlist, cell=CELL):
    """Lines of the subcircuit CELL in the netlist file NETLIST, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise MismatchError(f"{path}: no such netlist")
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    inside, body = False, []
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1].lower() == cell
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
