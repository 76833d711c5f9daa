#!/usr/bin/env python3
"""ck_en raised at every 5 ps of the running forwarded clock: word-clock periods and clock pulses after each release."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from benches import clk_rx  # noqa: E402
from measure.clock import MeasureError, clock_shape, crossings  # noqa: E402
from measure.ngspice import DONE, SimulationError, read_wrdata, run  # noqa: E402
from measure.release import pulses, summary, word_periods  # noqa: E402

PERIOD = clk_rx.PERIOD
PHASE_STEP = 5e-12
PHASES = int(round(PERIOD / PHASE_STEP))

# The clock at the pads is read behind the long channel once it has settled
# (bench clk_rx settles 1.5 ns), and the sweep then drives the pads from bench
# clk_rx's source scaled to that swing and edge. The channel in the sweep
# itself tripled its CPU (two phases at tt).
PAD_SETTLE = 1.5e-9
PAD_PERIODS = 4

# clk_rx's AC-coupled input settles from the clock's start at 0.1 ns, and a
# period moves by well under a picosecond after 0.6 ns.
FIRST_RELEASE = 0.6e-9

# Each phase holds ck_en high until shortly after the word clock's second
# fall, which comes up to 1.90 ns after ck_en rises at tt. It then holds ck_en
# low until every divider is back in its reset state: the reset ripples
# through the three dividers, each waiting for its clock to fall, and
# rclk_word was still low 205 ps after ck_en fell at tt. The release of
# phase k is k * 80 ps later in the clock's period than that of phase 0, so
# the 25 phases fall on every multiple of 5 ps.
HIGH = 2.05e-9
SLOT = 19.6 * PERIOD + PHASE_STEP
CK_EN_EDGE = 20e-12

# Trapezoidal integration as in bench clk_rx. The clock runs throughout, so
# its edges set the step and the limit matters only between them. With 4 ps
# the periods of two phases moved by 0.24 ps from those with 2 ps (tt).
MAX_STEP = 3e-12

# nets whose pulses are judged, and how each is read
CLOCKS = {"ck": ("v(ck)", False), "ckb": ("v(ckb)", False), "ckd": ("v(ckd)", False),
          "div_ck": ("v(xdes.div_ck)", False), "div_ckb": ("v(xdes.div_ckb)", True)}
SAVES = ["v(ck_en)", "v(rclk_word)", "v(rckp)", "v(rckn)", "v(xrx.enb)"] + [name for name, _ in CLOCKS.values()]

# Gate stand-ins for the clock inputs left out of the bench, as (net, nmos fins,
# pmos fins): each sampler's clk (N1 and N8 to N11 of sa_sampler) and the
# des_demux2 cells on each divider output (6 and 6 fins on ck and on ckb of each).
STANDINS = [("ck", 24, 16), ("ckb", 24, 16),
            ("c4q", 6, 6), ("c4qb", 6, 6), ("c4i", 6, 6), ("c4ib", 6, 6),
            ("c2q", 24, 24), ("c2qb", 24, 24), ("c1q", 48, 48), ("rclk_word", 48, 48)]


def word_clock():
    """deser16 without its des_demux2 cells, as a subcircuit: the synchroniser, the clock gate and the dividers, with their wires."""
    subckts = lane.read_subckts([ROOT / "spice" / "deser16.sp"])
    if "deser16" not in subckts:
        raise MeasureError("no subckt deser16 in spice/deser16.sp")
    kept, nets = [], set()
    for words in subckts["deser16"]["elements"]:
        if words[0][0].lower() in "nx" and lane.instance_target(words).lower() != "des_demux2":
            kept.append(words)
            nets.update(w for w in words[1:] if "=" not in w)
    if not any(words[0].lower() == "xdiv1" for words in kept):
        raise MeasureError("deser16 has no divider Xdiv1")
    for words in subckts["deser16"]["elements"]:
        if words[0][0].lower() == "c" and words[1] in nets and words[2] in nets:
            kept.append(words)
    lines = [" ".join(words) for words in kept]
    lines.append("* gate stand-ins for the des_demux2 cells")
    for net, nfins, pfins in STANDINS[2:]:
        if net not in nets:
            raise MeasureError(f"deser16 has no net {net}")
        lines += standin(net, nfins, pfins, "vss")
    return ".subckt word_clock ckd ckdb rst rst_n rclk_word vdd vss\n" + "\n".join(lines) + "\n.ends word_clock\n"


def standin(net, nfins, pfins, ground):
    return [f"Nsn_{net} {ground} {net} {ground} {ground} nmos_lvt l=20n nfin={nfins}",
            f"Nsp_{net} vdd {net} vdd vdd pmos_lvt l=20n nfin={pfins}"]


def releases():
    return FIRST_RELEASE + np.arange(PHASES) * SLOT


def ck_en_source():
    points = [(0.0, "0")]
    for release in releases():
        points += [(release - CK_EN_EDGE / 2, "0"), (release + CK_EN_EDGE / 2, "{vdd}"),
                   (release + HIGH - CK_EN_EDGE / 2, "{vdd}"), (release + HIGH + CK_EN_EDGE / 2, "0")]
    return "Vcken ck_en 0 pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def receive_end(vdd):
    """Pads, clock termination and clk_rx as lane_rx places them, ck_en and rst included."""
    biased = " ".join(f"v(xrx.{node})={vdd / 2:.4g}" for node in ("ga", "gb", "ya", "yb", "cki", "ckbi", "ckdi", "ckdbi"))
    return f"""
.nodeset {biased}
Vddc vddc 0 {{vdd}}
Cpad_rckp rckp 0 {{150f*cscale}}
Cpad_rckn rckn 0 {{150f*cscale}}
Cw_rckp rckp 0 {{0.2f*20*cscale*wire_scale}}
Cw_rckn rckn 0 {{0.2f*20*cscale*wire_scale}}
Xtermc rckp rckn vddc ctc vddc 0 rx_term
Cw_ck_en ck_en 0 {{0.2f*50*cscale*wire_scale}}
Xrx rckp rckn ck_en ck ckb ckd ckdb vdd 0 clk_rx
Nrst_n rst ck_en 0 0 nmos_lvt l=20n nfin=4
Nrst_p rst ck_en vdd vdd pmos_lvt l=20n nfin=4
Cw_ck ck 0 {{0.2f*20*cscale*wire_scale}}
Cw_ckb ckb 0 {{0.2f*20*cscale*wire_scale}}
Cw_ckd ckd 0 {{0.2f*30*cscale*wire_scale}}
Cw_ckdb ckdb 0 {{0.2f*30*cscale*wire_scale}}
Cw_rst_s rst 0 {{0.2f*10*cscale*wire_scale}}
"""


def control(stop, names, data_file):
    # Gmin stepping fails here and took 2400 iterations, three times the
    # transient of two phases, before source stepping converged (tt).
    return f"""
.options method=trap rshunt=1e11 gminsteps=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.25p {stop:.6g} 0 {MAX_STEP:.4g}
rusage totiter
wrdata {data_file} {' '.join(names)}
echo {DONE}
.endc
.end
"""


def pad_deck(header, netlist, vdd):
    """clk_rx behind the long channel from bench clk_rx's source, parked, to read the clock at its pads."""
    stop = PAD_SETTLE + (PAD_PERIODS + 1) * PERIOD
    cycles = int(np.ceil(stop / PERIOD)) + 6
    return stop, f"""release sweep, clock at the pads
{header}
{netlist}
.include {ROOT}/channel/channel_long.sp
Vdd vdd 0 {{vdd}}
{clk_rx.clock_source("tx", "tckp", "tckn", cycles, vdd)}
Cpadtp tckp 0 {{150f*cscale}}
Cpadtn tckn 0 {{150f*cscale}}
Xch tckp tckn rckp rckn a1p_in a1n_in a1p_out a1n_out a2p_in a2n_in a2p_out a2n_out channel_long
Vmid mid 0 {{vdd/2}}
Ragg0 a1p_in mid 50
Ragg1 a1n_in mid 50
Ragg2 a1p_out mid 50
Ragg3 a1n_out mid 50
Ragg4 a2p_in mid 50
Ragg5 a2n_in mid 50
Ragg6 a2p_out mid 50
Ragg7 a2n_out mid 50
Vcken ck_en 0 0
{receive_end(vdd)}
{control(stop, ["v(rckp)", "v(rckn)"], "pads.txt")}"""


def pad_clock(header, netlist, vdd, folder):
    """Differential swing (peak to peak) and mean 10-90 % edge of the clock at the pads behind the long channel."""
    stop, text = pad_deck(header, netlist, vdd)
    run(text, folder, "pads")
    data = read_wrdata(folder / "pads.txt", ["time", "v(rckp)", "v(rckn)"])
    kept = data["time"] >= PAD_SETTLE
    time, pad = data["time"][kept], data["v(rckp)"][kept] - data["v(rckn)"][kept]
    shape = clock_shape(time, pad, PERIOD)
    return float(np.ptp(pad)), 0.5 * (shape["rise"] + shape["fall"])


def pad_source(swing, edge, periods, vdd):
    """Bench clk_rx's differential source through 50 ohm a leg, scaled to give SWING peak to peak at the pads with EDGE (10-90 %).

    Each leg swings SWING about mid-supply, half of which reaches the pad
    across the termination. Both legs sit at mid-supply until the clock
    starts, as in bench clk_rx.
    """
    ramp = edge / 0.8
    first = int(np.ceil((clk_rx.CLOCK_START + ramp) / (PERIOD / 2)))
    points = [(0.0, 0.0)]
    level = 0.0
    for k in range(first, first + 2 * periods):
        centre = k * PERIOD / 2 + clk_rx.EDGE / 2
        target = 1.0 if k % 2 == 0 else -1.0
        points += [(centre - ramp / 2, level), (centre + ramp / 2, target)]
        level = target
    legs = [" ".join(f"{t:.6g} {vdd / 2 + sign * swing / 2 * v:.5g}" for t, v in points) for sign in (1, -1)]
    return (f"Vpadp pad_sp 0 pwl({legs[0]})\nVpadn pad_sn 0 pwl({legs[1]})\n"
            "Rpadp pad_sp rckp {50*rscale}\nRpadn pad_sn rckn {50*rscale}\n")


def deck(header, netlist, vdd, stop, swing, edge):
    cycles = int(np.ceil(stop / PERIOD)) + 6
    return f"""release sweep
{header}
{netlist}
Vdd vdd 0 {{vdd}}

* the clock lane's clock at the pads, as measured behind the long channel
{pad_source(swing, edge, cycles, vdd)}
{ck_en_source()}
{receive_end(vdd)}
Cw_rclk_word rclk_word 0 {{0.2f*50*cscale*wire_scale}}

{word_clock()}
Xdes ckd ckdb rst ck_en rclk_word vdd 0 word_clock

* gate stand-ins for the samplers' clock inputs
{chr(10).join(line for net, nfins, pfins in STANDINS[:2] for line in standin(net, nfins, pfins, "0"))}
{control(stop, SAVES, "release.txt")}"""


def measure(data, vdd):
    time = data["time"]
    ck_en = data["v(ck_en)"]
    rises = crossings(time, ck_en, vdd / 2, "rise")
    falls = crossings(time, ck_en, vdd / 2, "fall")
    if rises.size != PHASES or falls.size != PHASES:
        raise MeasureError(f"ck_en rose {rises.size} and fell {falls.size} times, {PHASES} expected")
    phases, notes, first_falls = [], [], []
    for k, (start, stop) in enumerate(zip(rises, falls)):
        periods, reason = word_periods(time, data["v(rclk_word)"], vdd, start, stop)
        if reason:
            notes.append(f"phase {k}: {reason}")
        else:
            word_falls = crossings(time, data["v(rclk_word)"], vdd / 2, "fall")
            first_falls.append(word_falls[word_falls >= start][0] - start)
        phase = {"periods": periods}
        for name, (column, low) in CLOCKS.items():
            phase[name] = pulses(time, data[column], vdd, start, stop, low=low)
        phases.append(phase)
    figures = summary(phases, vdd, CLOCKS)
    figures["phases"] = PHASES
    figures["phase_step_ps"] = PHASE_STEP * 1e12
    figures["divider_runts"] = figures["div_ck_runts"] + figures["div_ckb_runts"]
    if first_falls:
        figures["first_fall_min_ps"] = min(first_falls) * 1e12
        figures["first_fall_max_ps"] = max(first_falls) * 1e12
    pad = data["v(rckp)"] - data["v(rckn)"]
    settled = time >= FIRST_RELEASE
    figures["pad_swing_mvppd"] = float(np.ptp(pad[settled])) * 1e3
    shape = clock_shape(time[settled], pad[settled], PERIOD)
    figures["pad_edge_ps"] = 0.5 * (shape["rise"] + shape["fall"]) * 1e12
    enb = data["v(xrx.enb)"]
    ninety = crossings(time, enb, 0.9 * vdd, "fall")
    ten = crossings(time, enb, 0.1 * vdd, "fall")
    ninety, ten = ninety[ninety >= rises[0] - CK_EN_EDGE], ten[ten >= rises[0] - CK_EN_EDGE]
    if ninety.size == 0 or ten.size == 0 or ten[0] < ninety[0]:
        raise MeasureError("enb does not fall after the first release")
    figures["enb_fall_ps"] = (ten[0] - ninety[0]) * 1e12
    return figures, notes


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n"
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    stop = releases()[-1] + SLOT
    try:
        swing, edge = pad_clock(header, netlist, vdd, folder)
        log = run(deck(header, netlist, vdd, stop, swing, edge), folder, "release")
        time_points, iterations = lane.run_counts(log)
        data = read_wrdata(folder / "release.txt", ["time"] + SAVES)
        figures, notes = measure(data, vdd)
    except (SimulationError, MeasureError, lane.BenchError) as error:
        print(f"release sweep failed at {corner}: {error}", file=sys.stderr)
        return 1

    figures["channel_swing_mvppd"] = swing * 1e3
    figures["channel_edge_ps"] = edge * 1e12
    for note in notes:
        print(f"release sweep: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"time_points = {time_points}")
    print(f"newton_iterations = {iterations}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
