#!/usr/bin/env python3
"""Operating point of lane_rx with ck_en low: convergence, idle supply current and parked logic."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.clock import MeasureError  # noqa: E402
from measure.idle import mid_nodes, read_print  # noqa: E402
from measure.ngspice import DONE, SimulationError, run  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from lane import implausible, op_failed  # noqa: E402

# every net that must sit at a rail while the clock is parked
LOGIC = ["xrx.xdes.", "xrx.ck", "xrx.s0", "xrx.s1", "rxd", "rclk_word"]
OP_ITERATIONS = 1000


def deck(header, netlist):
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

* The parked latches and trim legs leave nodes that only off devices hold,
* so every node gets a 1 Tohm shunt, under a picoampere against nanoamperes
* of leakage.
* With the default 100 Newton iterations, gmin and source stepping both fail
* at ff with 0.665 V and 0 C. 1000 iterations and KLU let gmin stepping
* converge there. ngspice's own transient fallback ends in no DC solution, so
* it is cut to 1 ps and its result rejected.
.options klu rshunt=1e12 itl1={OP_ITERATIONS} itl2=200
.control
optran 0 1 1 1e-13 1e-12 0
op
print all > op.txt
echo {DONE}
.endc
.end
"""


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n"
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        (folder / "op.txt").unlink(missing_ok=True)
        log = run(deck(header, netlist), folder, "rx_idle")
        if op_failed(log):
            raise MeasureError("gmin and source stepping found no operating point")
        values = read_print(folder / "op.txt")
        wrong = implausible(values, vdd)
        if wrong:
            raise MeasureError(f"the operating point is impossible: {wrong}")
        supply = [values.get("vdd#branch"), values.get("vddc#branch")]
        if None in supply:
            raise MeasureError("the supply currents were not printed")
        middle = mid_nodes(values, vdd, LOGIC)
    except (SimulationError, MeasureError) as error:
        print("converged = 0")
        print(f"rx_idle bench failed at {corner}: {error}", file=sys.stderr)
        return 1

    print("converged = 1")
    print(f"idle_vdd_ua = {-supply[0] * 1e6:.4g}")
    print(f"idle_vddc_ua = {-supply[1] * 1e6:.4g}")
    print(f"idle_uw = {-(supply[0] + supply[1]) * vdd * 1e6:.4g}")
    print(f"logic_mid_nodes = {len(middle)}")
    for name in middle:
        print(f"rx_idle: {name} sits at {values[name]:.4g} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
