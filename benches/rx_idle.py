#!/usr/bin/env python3
"""Operating point of lane_rx with ck_en low: convergence, idle supply current and parked logic."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.clock import MeasureError  # noqa: E402
from measure.idle import mid_nodes, read_print, supply_draw  # noqa: E402
from measure.ngspice import DONE, SimulationError, run  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from lane import implausible, op_failed  # noqa: E402

# every net that must sit at a rail while the clock is parked
LOGIC = ["xrx.xdes.", "xrx.ck", "xrx.s0", "xrx.s1", "rxd", "rclk_word"]

# lane_rx's supplies, named as the deck names its sources
SUPPLIES = ("vdd", "vddc")

# Gmin stepping, then source stepping, from zero, tried first with ngspice's
# default iteration limits and sparse solver, then with 1000 iterations for
# the operating point, 200 for each step and KLU. With the receive reset both
# reach it by source stepping. The first did at tt, ss, ff and each crossed
# corner but ss at 0 C, where only the second did.
METHODS = {"default limits": "", "longer limits, KLU": "klu itl1=1000 itl2=200"}


def deck(header, netlist, method):
    rxd = " ".join(f"rxd{k}" for k in range(16))
    return f"""lane_rx idle operating point
{header}
{netlist}
.include {ROOT}/spice/deser16.sp
.include {ROOT}/spice/lane_rx.sp
Vdd vdd 0 {{vdd}}
Vddc vddc 0 {{vdd}}
Vcken ck_en 0 0
Vterm term_en 0 0
Vtrim trim 0 0

* No clock arrives, so the clock pads settle at their termination's centre
* tap. The data pads follow them through 1k, with no current at DC.
Rtiep rxp rckp 1k
Rtien rxn rckn 1k

Xrx rxp rxn rckp rckn term_en ck_en trim trim trim trim trim trim trim trim trim trim trim trim
+ {rxd} rclk_word vdd vddc 0 lane_rx

* The stacks in the parked latches and the trim legs leave nodes that only
* off devices hold, so every node gets a 100 Gohm shunt, 7 pA at the supply.
* With 1 Tohm, source stepping did not converge on lane_rx at tt, and with
* 10 Gohm some of those nodes sat between the rails at ff.
.options rshunt=1e11 {METHODS[method]}
.control
* ngspice's own transient fallback ends in no DC solution, so it is cut to
* 1 ps and its result rejected
optran 0 1 1 1e-13 1e-12 0
op
print all > op.txt
echo {DONE}
.endc
.end
"""


def operating_point(header, netlist, folder, vdd):
    """Node voltages of the first method that converges, and the method's number from 1."""
    failures = []
    for number, method in enumerate(METHODS, 1):
        (folder / "op.txt").unlink(missing_ok=True)
        try:
            log = run(deck(header, netlist, method), folder, f"rx_idle_{number}")
            if op_failed(log):
                raise MeasureError("no operating point")
            values = read_print(folder / "op.txt")
            wrong = implausible(values, vdd, supplies=SUPPLIES)
            if wrong:
                raise MeasureError(f"an impossible operating point, {wrong}")
            return values, number
        except (SimulationError, MeasureError) as error:
            failures.append(f"{method}: {error}")
    raise MeasureError("no method converged (" + "; ".join(failures) + ")")


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n"
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        values, method = operating_point(header, netlist, folder, vdd)
        draw = supply_draw(values, SUPPLIES)
        middle = mid_nodes(values, vdd, LOGIC)
    except (SimulationError, MeasureError) as error:
        print("converged = 0")
        print(f"rx_idle bench failed at {corner}: {error}", file=sys.stderr)
        return 1

    print("converged = 1")
    print(f"op_method = {method}")
    print(f"idle_ua = {sum(draw.values()):.4g}")
    for name, current in draw.items():
        print(f"idle_{name}_ua = {current:.4g}")
    print(f"idle_uw = {sum(draw.values()) * vdd:.4g}")
    print(f"logic_mid_nodes = {len(middle)}")
    for name in middle:
        print(f"rx_idle: {name} sits at {values[name]:.4g} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
