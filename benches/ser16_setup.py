#!/usr/bin/env python3
"""Setup and hold of the ser16 capture flip-flops, found by bisection at one corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402

# Each search brackets the data edge from 80 ps before to 40 ps after the
# clock edge, which holds every setup and hold time seen so far, and ends
# within 1 ps.
STEPS = 7
EARLY = -80e-12
LATE = 40e-12
DATA_EDGE = 20e-12
# the 1 GHz clock of the 16:8 cells has about 20 ps edges inside ser16
WORD_CLOCK_EDGE = 20e-12
WORD_EDGE_AT = 250e-12 + WORD_CLOCK_EDGE / 2
# ser_mux4 input 0 is captured on ck3, which first rises at 100 + 3 x 62.5 ps
PHASE_EDGE = 12e-12
RETIME_EDGE_AT = 287.5e-12 + PHASE_EDGE / 2
# Both captures are read back at this time and the run stops just after it.
# The runs start from zero (uic), because the operating point cost twice the
# transient. Each latch under test is open for at least 125 ps before its edge.
READ_AT = 470e-12
STOP = 480e-12


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"ser16_setup bench: {', '.join(missing)} not set")
    return {n: os.environ[n] for n in names}


def data_source(old, new, change):
    start = change - DATA_EDGE / 2
    return (f"vd d0s 0 pwl(0 {old:.4f} {start:.4e} {old:.4f} {start + DATA_EDGE:.4e} {new:.4f})\n"
            "rd d0s d0 500\n")


def word_deck(env, vdd, old, new, change):
    edge = WORD_CLOCK_EDGE
    return f"""* ser_mux2 capture of d0
{Path(env["SIGNOFF_HEADER"]).read_text().rstrip()}
{Path(env["SIGNOFF_NETLIST"]).read_text().rstrip()}

vsup vdd 0 {{vdd}}
vgnd vss 0 0
vck cks 0 pwl(0 0 250p 0 {250e-12 + edge:.4e} {vdd})
vckb ckbs 0 pwl(0 {vdd} 250p {vdd} {250e-12 + edge:.4e} 0)
rck cks ck 50
rckb ckbs ckb 50
{data_source(old, new, change)}vd1 d1 0 0
x1 d0 d1 ck ckb y vdd vss ser_mux2
cload y vss {{3f*cscale}}
.tran 1p {STOP:.4e} 0 2p uic
.control
run
meas tran captured find v(x1.s0q) at={READ_AT:.4e}
echo LANE_RUN_COMPLETE
.endc
.end
"""


def retime_deck(env, vdd, old, new, change):
    clocks = "".join(
        f"vck{k} c{k}s 0 pulse(0 {vdd} {100e-12 + 62.5e-12 * k:.4e} {PHASE_EDGE:.3e} {PHASE_EDGE:.3e} "
        f"{125e-12 - PHASE_EDGE:.4e} 250p)\nrck{k} c{k}s ck{k} 50\n" for k in range(4))
    return f"""* ser_mux4 retiming of d0
{Path(env["SIGNOFF_HEADER"]).read_text().rstrip()}
{Path(env["SIGNOFF_NETLIST"]).read_text().rstrip()}

vsup vdd 0 {{vdd}}
vgnd vss 0 0
{clocks}{data_source(old, new, change)}cdata d0 vss {{3f*cscale}}
x1 d0 vss vss vss ck0 ck1 ck2 ck3 y yb vdd vss ser_mux4
cload_y y vss {{24f*cscale}}
cload_yb yb vss {{24f*cscale}}
.tran 1p {STOP:.4e} 0 2p uic
.control
run
meas tran captured find v(x1.r0) at={READ_AT:.4e}
echo LANE_RUN_COMPLETE
.endc
.end
"""


def takes_new(env, folder, vdd, make, edge_at, offset, rising):
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    log = ngspice.run(make(env, vdd, old, new, edge_at + offset), folder, "bisect")
    values = [line for line in log.splitlines() if line.strip().startswith("captured")]
    if not values:
        raise RuntimeError("the capture measurement failed")
    value = float(values[-1].split("=")[1].split()[0])
    return abs(value - new) < vdd / 2


def bisect(passing, failing, test):
    start = (passing, failing)
    for _ in range(STEPS):
        middle = (passing + failing) / 2
        if test(middle):
            passing = middle
        else:
            failing = middle
    # a search that never moved one end has not shown the boundary inside its bracket
    if passing == start[0] or failing == start[1]:
        raise RuntimeError(f"the boundary lies outside {start[0] * 1e12:.0f} to {start[1] * 1e12:.0f} ps")
    return passing


def setup_hold(env, folder, vdd, make, edge_at):
    """Worst setup and hold over both data edges, in seconds before and after the clock edge."""
    setup = hold = -1.0
    for rising in (True, False):
        def new(offset):
            return takes_new(env, folder, vdd, make, edge_at, offset, rising)
        latest = bisect(EARLY, LATE, new)
        earliest = bisect(LATE, EARLY, lambda offset: not new(offset))
        setup = max(setup, -latest)
        hold = max(hold, earliest)
    return setup, hold


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    figures = {}

    setup, hold = setup_hold(env, folder, vdd, word_deck, WORD_EDGE_AT)
    figures["txd_setup_ps"], figures["txd_hold_ps"] = setup * 1e12, hold * 1e12

    setup, hold = setup_hold(env, folder, vdd, retime_deck, RETIME_EDGE_AT)
    figures["retime_setup_ps"], figures["retime_hold_ps"] = setup * 1e12, hold * 1e12

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
