#!/usr/bin/env python3
"""SST driver and termination bench, one corner a run."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import ngspice  # noqa: E402
import driver_measure as dm  # noqa: E402

# Nominal driver codes (pull-up, pull-down) that give 50 ohm, used by the lane
# until calibration runs. The bench measures them and prints the code that its
# two-point fit finds beside them.
NOMINAL_CODES = {"tt": (57, 57), "ss": (75, 72), "ff": (44, 45)}
# second point of the fit, this many codes above the nominal one
FIT_STEP = 8

DEEMPH_UNITS = 15
BIT_PS = 62.5
STEP = 0.01
TERM_STEP = 0.1
OFF_STEP = 0.05
WINDOW_PS = 600
# These windows only move a forced level by a few tens of millivolts or start
# from the operating point, and settle within 90 ps at every corner, so they
# are half as long.
SHORT_WINDOW_PS = 300
SHORT_WINDOWS = ("settle", "imp_a", "imp_b", "fit_b", "q1_b", "q3_a", "q3_b")
# A de-emphasis select change gets a window of its own ahead of the data edge.
# Its group enables drive 60 um of wire, and at ss with doubled wire loads one
# 600 ps window for both changes left 1.6 mV of drift at the pads. The select is
# static in the lane, so only the bench waits for it.
SELECT_WINDOWS = tuple(f"de_{name}_sel" for name in ("all", "g0", "g1", "g2", "g3"))
EDGE_PS = 20
POWER_SETTLE_BITS = 8
# The select change before the de-emphasis half of the power run needs the same
# time as in the static windows, so the dm-side edges are read from 750 ps on.
DEEMPH_SETTLE_BITS = 12
POWER_BITS = 8
# A device counts as off once its gate drive falls below this fraction of the
# supply, about the LVT threshold at the low supply.
BBM_FRACTION = 0.3


def code_lines(prefix, code):
    return [f"v{prefix}{k} {prefix}{k} 0 dc {'{vdd}' if code >> k & 1 else 0}" for k in range(7)]


def enable_lines(plan, vdd):
    """Group enables of the driver, one PWL source each, from the windows' codes."""
    starts = window_starts(plan)
    lines = []
    for leg in ("pu", "pd"):
        for k in range(7):
            levels = [vdd * (w[f"{leg}_code"] >> k & 1) * w["en"] for w in plan]
            lines.append(f"v{leg}_en{k} {leg}_en{k} 0 pwl({pwl_windows(levels, starts)})")
    lines.append(f"vdm_en dm_en 0 pwl({pwl_windows([vdd * w['en'] for w in plan], starts)})")
    return lines


def preamble(title, env):
    return [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'sst_driver.sp'}",
        "",
    ]


DRIVER_PORTS = ("d db dm dmb " + " ".join(f"pu_en{k}" for k in range(7)) + " "
                + " ".join(f"pd_en{k}" for k in range(7)) + " dm_en "
                + " ".join(f"deemph{k}" for k in range(4)))


def window_starts(plan):
    """Start of every window of the plan and the end of the last, in ps."""
    return list(np.cumsum([0] + [w["length"] for w in plan]))


def pwl_windows(levels, starts=None, edge_ps=EDGE_PS):
    """PWL text that holds levels[k] through window k and moves in edge_ps at its start.

    STARTS holds each window's start in ps; without it every window is WINDOW_PS long.
    """
    if starts is None:
        starts = [index * WINDOW_PS for index in range(len(levels))]
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            t = starts[index]
            points.append(f"{t}p {levels[index - 1]}")
            points.append(f"{t + edge_ps}p {levels[index]}")
    return " ".join(points)


def static_plan(vdd, codes):
    """One dict a window: the bench's stimulus levels and how long they are held."""
    base = {"d": 1, "dm": 0, "deemph": (0, 0, 0, 0), "en": 1, "pu_code": codes[0], "pd_code": codes[1],
            "track": 1, "fp": -STEP, "fn": -STEP, "tp": TERM_STEP, "tn": -TERM_STEP, "op": 0.0}
    plan = []

    def add(tag, **changes):
        window = dict(base, **changes)
        window["tag"] = tag
        window["length"] = SHORT_WINDOW_PS if tag in SHORT_WINDOWS + SELECT_WINDOWS else WINDOW_PS
        plan.append(window)

    # levels and impedance into the termination, d high
    add("settle")
    add("imp_a", fp=-STEP, fn=-STEP, tp=-TERM_STEP, tn=TERM_STEP)
    add("imp_b", fp=STEP, fn=STEP, tp=TERM_STEP, tn=-TERM_STEP)

    # a second code for the fit
    upper = {"pu_code": min(codes[0] + FIT_STEP, 127), "pd_code": min(codes[1] + FIT_STEP, 127)}
    add("fit_a", fp=-STEP, fn=-STEP, **upper)
    add("fit_b", fp=STEP, fn=STEP, **upper)

    # flatness over the output range
    for level, frac in (("q1", 0.25), ("q3", 0.75)):
        for tag, sign in (("a", -1), ("b", 1)):
            add(f"{level}_{tag}", track=0, fp=frac * vdd + sign * STEP, fn=frac * vdd + sign * STEP)

    # d low, then de-emphasis, all groups and then each alone
    add("low", d=0, dm=1)
    for name, bits in [("all", (1, 1, 1, 1))] + [(f"g{k}", tuple(int(j == k) for j in range(4))) for k in range(4)]:
        add(f"de_{name}_sel", d=0, dm=1, deemph=bits)
        add(f"de_{name}_hi", d=1, dm=0, deemph=bits)
        add(f"de_{name}_lo", d=0, dm=1, deemph=bits)

    # high impedance, then the off capacitance by the charge of a small step
    add("off_gnd", en=0, track=0, fp=0.0, fn=0.0)
    add("off_sup", en=0, track=0, fp=vdd, fn=vdd)
    add("off_a", en=0, track=0, fp=vdd / 2 - OFF_STEP, fn=vdd / 2, op=-OFF_STEP)
    add("off_b", en=0, track=0, fp=vdd / 2 + OFF_STEP, fn=vdd / 2, op=OFF_STEP)
    return plan


def static_deck(env, plan):
    vdd = env["vdd"]
    starts = window_starts(plan)
    series = lambda key, scale=1.0: pwl_windows([scale * w[key] for w in plan], starts)
    lines = preamble("* driver bench, static figures", env)
    lines += [
        "vsup vdd 0 {vdd}",
        "vss vss 0 0",
        f"vd d 0 pwl({series('d', vdd)})",
        f"vdb db 0 pwl({pwl_windows([vdd * (1 - w['d']) for w in plan], starts)})",
        f"vdm dm 0 pwl({series('dm', vdd)})",
        f"vdmb dmb 0 pwl({pwl_windows([vdd * (1 - w['dm']) for w in plan], starts)})",
    ]
    lines += enable_lines(plan, vdd)
    for k in range(4):
        lines.append(f"vdeemph{k} deemph{k} 0 pwl({pwl_windows([vdd * w['deemph'][k] for w in plan], starts)})")
    lines += [
        "",
        "* terminated driver",
        f"Xterm_drv {DRIVER_PORTS} txp_t txn_t vdd vss sst_driver",
        "Xterm_load txp_t txn_t vdd ct_t vdd vss rx_term",
        "",
        "* a copy with forced outputs, each on its own input sources so that the",
        "* input charge of the terminated driver is measured alone",
        f"Xforced {DRIVER_PORTS.replace('d db dm dmb', 'fd fdb fdm fdmb')} txp_f txn_f vdd vss sst_driver",
        "Efd fd 0 d 0 1",
        "Efdb fdb 0 db 0 1",
        "Efdm fdm 0 dm 0 1",
        "Efdmb fdmb 0 dmb 0 1",
        f"vtrack track 0 pwl({series('track')})",
        f"vfpo fpo 0 pwl({series('fp')})",
        f"vfno fno 0 pwl({series('fn')})",
        "Bfp fp_src 0 v = v(track) * v(txp_t) + v(fpo)",
        "Bfn fn_src 0 v = v(track) * v(txn_t) + v(fno)",
        "vfp fp_src txp_f 0",
        "vfn fn_src txn_f 0",
        "",
        "* termination alone, on and off",
        "Xterm_on inp_t inn_t vdd ct_on vdd vss rx_term",
        f"vtp inp_t 0 pwl({pwl_windows([vdd / 2 + w['tp'] for w in plan], starts)})",
        f"vtn inn_t 0 pwl({pwl_windows([vdd / 2 + w['tn'] for w in plan], starts)})",
        "Xterm_off inp_o inn_o vss ct_off vdd vss rx_term",
        f"vop inp_o 0 pwl({pwl_windows([vdd / 2 + w['op'] for w in plan], starts)})",
        "von inn_o 0 {vdd/2}",
        "",
        ".options klu",
        ".control",
        f"tran 5p {starts[-1]}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['folder']}/static.txt " + " ".join(STATIC_VECTORS),
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


STATIC_VECTORS = ["v(txp_t)", "v(txn_t)", "v(ct_t)", "v(txp_f)", "v(txn_f)", "i(vfp)", "i(vfn)",
                  "v(inp_t)", "v(inn_t)", "i(vtp)", "v(ct_on)", "i(vop)",
                  "i(vd)", "i(vdb)", "i(vdm)", "i(vdmb)"]


def pre_driver(name, node, pwl):
    """Bench stand-in for the pre-driver: a real-edged source and two inverters."""
    return [
        f"v{name} src_{name} 0 pwl({pwl})",
        f"N{name}1p mid_{name} src_{name} vpre vpre pmos_lvt l=20n nfin=4",
        f"N{name}1n mid_{name} src_{name} 0 0 nmos_lvt l=20n nfin=4",
        f"N{name}2p {node} mid_{name} vpre vpre pmos_lvt l=20n nfin=20",
        f"N{name}2n {node} mid_{name} 0 0 nmos_lvt l=20n nfin=16",
    ]


def pwl_bits(bits, vdd, edge_ps, start_ps=100):
    """PWL levels of a bit pattern, one bit every BIT_PS from start_ps."""
    level = bits[0]
    points = [f"0 {vdd * level}"]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            t = start_ps + index * BIT_PS
            points.append(f"{t}p {vdd * level}")
            points.append(f"{t + edge_ps}p {vdd * bit}")
            level = bit
    return " ".join(points)


def bbm_slices(codes):
    """Slices whose gates the transient records: every enabled group of both pads."""
    names = []
    for pad in "pn":
        names += [f"z{pad}{k}" for k in range(7) if codes[0] >> k & 1 and codes[1] >> k & 1]
        names += [f"d{pad}{k}" for k in range(4)] + [f"m{pad}{k}" for k in range(4)]
    return names


def power_plan():
    """Bits of the transient: 1010 with de-emphasis off, then with every group on dm."""
    plain = [1, 0] * ((POWER_SETTLE_BITS + POWER_BITS) // 2)
    deemph = [1, 0] * ((DEEMPH_SETTLE_BITS + POWER_BITS) // 2)
    return plain, deemph


def power_deck(env, codes):
    vdd = env["vdd"]
    plain, deemph = power_plan()
    bits = plain + deemph
    previous_inverted = [1 - bits[0]] + [1 - b for b in bits[:-1]]
    switch_ps = 100 + len(plain) * BIT_PS
    vectors = ["i(vsup)", "i(vpre)", "v(txp)", "v(txn)"]
    for name in bbm_slices(codes):
        vectors += [f"v(xdrv.x{name}.pg)", f"v(xdrv.x{name}.ng)"]
    lines = preamble("* driver bench, supply power and break-before-make at 16 Gb/s", env)
    lines += [
        "vsup vdd 0 {vdd}",
        "vsupt vddt 0 {vdd}",
        "vpre vpre 0 {vdd}",
        "vss vss 0 0",
        "vdm_en dm_en 0 dc {vdd}",
    ]
    lines += code_lines("pu_en", codes[0]) + code_lines("pd_en", codes[1])
    lines += [f"vdeemph{k} deemph{k} 0 pwl(0 0 {switch_ps}p 0 {switch_ps + EDGE_PS}p {vdd})" for k in range(4)]
    lines += pre_driver("d", "d", pwl_bits(bits, vdd, 15))
    lines += pre_driver("db", "db", pwl_bits([1 - b for b in bits], vdd, 15))
    lines += pre_driver("dm", "dm", pwl_bits(previous_inverted, vdd, 15))
    lines += pre_driver("dmb", "dmb", pwl_bits([1 - b for b in previous_inverted], vdd, 15))
    lines += [
        "* pre-driver to driver, 30 um",
        "Cw_d d vss {0.2f*30*cscale*wire_scale}",
        "Cw_db db vss {0.2f*30*cscale*wire_scale}",
        "Cw_dm dm vss {0.2f*30*cscale*wire_scale}",
        "Cw_dmb dmb vss {0.2f*30*cscale*wire_scale}",
        f"Xdrv {DRIVER_PORTS} txp txn vdd vss sst_driver",
        "Cpad_p txp vss {150f*cscale}",
        "Cpad_n txn vss {150f*cscale}",
        "Xload txp txn vddt ct vddt vss rx_term",
        "",
        ".options klu",
        ".control",
        f"tran 1p {100 + len(bits) * BIT_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['folder']}/power.txt " + " ".join(vectors),
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def environment():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise SystemExit(f"driver bench: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    # the netlist file lacks a final newline, so it is copied with one
    netlist = folder / "cells.spice"
    netlist.write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n")
    return {
        "header": str(Path(os.environ["SIGNOFF_HEADER"]).resolve()),
        "netlist": str(netlist),
        "folder": folder,
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def static_figures(env, plan, codes):
    vdd = env["vdd"]
    wave = ngspice.read_wrdata(env["folder"] / "static.txt", ["time"] + STATIC_VECTORS)
    time = wave["time"]
    index = {w["tag"]: k for k, w in enumerate(plan)}
    starts = window_starts(plan)

    def bounds(k):
        return starts[k] * 1e-12, starts[k + 1] * 1e-12

    def at(tag, vector, tolerance=5e-4):
        return dm.settled(time, wave[vector], *bounds(index[tag]), tolerance)

    def current(tag, vector):
        return at(tag, vector, 1e-6)

    def out_current(tag, source):
        # the forcing sources are in series with the outputs, positive into the driver
        return -current(tag, f"i({source})")

    figures = {"code_pu": codes[0], "code_pd": codes[1]}

    # levels, swing and impedance into the termination
    high = {v: at("imp_a", f"v({v})") for v in ("txp_t", "txn_t")}
    low = {v: at("low", f"v({v})") for v in ("txp_t", "txn_t")}
    figures["zpu_ohm"] = dm.output_impedance(at("imp_a", "v(txp_f)"), out_current("imp_a", "vfp"),
                                             at("imp_b", "v(txp_f)"), out_current("imp_b", "vfp"))
    figures["zpd_ohm"] = dm.output_impedance(at("imp_a", "v(txn_f)"), out_current("imp_a", "vfn"),
                                             at("imp_b", "v(txn_f)"), out_current("imp_b", "vfn"))
    for level in ("q1", "q3"):
        figures[f"zpu_{level}_ohm"] = dm.output_impedance(
            at(f"{level}_a", "v(txp_f)"), out_current(f"{level}_a", "vfp"),
            at(f"{level}_b", "v(txp_f)"), out_current(f"{level}_b", "vfp"))
        figures[f"zpd_{level}_ohm"] = dm.output_impedance(
            at(f"{level}_a", "v(txn_f)"), out_current(f"{level}_a", "vfn"),
            at(f"{level}_b", "v(txn_f)"), out_current(f"{level}_b", "vfn"))
    figures["vhigh_mv"] = 1e3 * high["txp_t"]
    figures["vlow_mv"] = 1e3 * high["txn_t"]
    figures["ct_mv"] = 1e3 * at("imp_a", "v(ct_t)")
    plain = dm.swing_ppd(high["txp_t"] - high["txn_t"], low["txp_t"] - low["txn_t"])
    figures["swing_mvppd"] = 1e3 * plain

    # de-emphasis
    def swing(name):
        return dm.swing_ppd(at(f"de_{name}_hi", "v(txp_t)") - at(f"de_{name}_hi", "v(txn_t)"),
                            at(f"de_{name}_lo", "v(txp_t)") - at(f"de_{name}_lo", "v(txn_t)"))

    per_unit = dm.deemphasis_per_unit(plain, swing("all"), DEEMPH_UNITS)
    figures["deemph_mv"] = 1e3 * per_unit
    figures["deemph_group_error_pct"] = 100 * dm.worst_group_error(
        per_unit, {2 ** k: plain - swing(f"g{k}") for k in range(4)})

    # Every enabled unit carries the same current at a forced level, so the conductance
    # is a straight line in the code, and two measured codes place every other one.
    upper = plan[index["fit_a"]]
    for leg in ("pu", "pd"):
        pad = "txp_f" if leg == "pu" else "txn_f"
        source = "vfp" if leg == "pu" else "vfn"
        z_upper = dm.output_impedance(at("fit_a", f"v({pad})"), out_current("fit_a", source),
                                      at("fit_b", f"v({pad})"), out_current("fit_b", source))
        line = dm.conductance_line(codes[0 if leg == "pu" else 1], figures[f"z{leg}_ohm"],
                                   upper[f"{leg}_code"], z_upper)
        figures[f"fit_code_{leg}"] = dm.nearest_code(list(range(128)), [1 / line(c) for c in range(128)], 50.0)
        figures[f"z{leg}_fit_ohm"] = 1 / line(figures[f"fit_code_{leg}"])
        figures[f"z{leg}_code_max_ohm"] = 1 / line(0)
        figures[f"z{leg}_code_min_ohm"] = 1 / line(127)

    # termination
    figures["term_ohm"] = dm.differential_resistance(
        at("imp_a", "v(inp_t)") - at("imp_a", "v(inn_t)"), -current("imp_a", "i(vtp)"),
        at("imp_b", "v(inp_t)") - at("imp_b", "v(inn_t)"), -current("imp_b", "i(vtp)"))
    figures["term_ct_mv"] = 1e3 * at("settle", "v(ct_on)")
    start, stop = bounds(index["off_b"])
    figures["term_off_ff"] = 1e15 * dm.charge_capacitance(time, -wave["i(vop)"], start, stop, 2 * OFF_STEP)
    figures["drv_off_ff"] = 1e15 * dm.charge_capacitance(time, wave["i(vfp)"], start, stop, 2 * OFF_STEP)
    figures["drv_off_leak_ua"] = 1e6 * max(abs(current(tag, f"i({source})"))
                                           for tag in ("off_gnd", "off_sup") for source in ("vfp", "vfn"))

    # input charge, worst edge of each input
    for name in ("d", "db", "dm", "dmb"):
        key = "d" if name in ("d", "db") else "dm"
        values = []
        for k in range(1, len(plan)):
            if plan[k][key] != plan[k - 1][key]:
                start, stop = bounds(k)
                values.append(abs(dm.charge_capacitance(time, wave[f"i(v{name})"], start, stop, vdd)))
        if not values:
            raise dm.MeasureError(f"{name} never moves in the static plan")
        figures[f"cin_{name}_ff"] = 1e15 * max(values)
    return figures


def power_figures(env, codes):
    vdd = env["vdd"]
    slices = bbm_slices(codes)
    names = ["time", "i(vsup)", "i(vpre)"]
    for name in slices:
        names += [f"v(xdrv.x{name}.pg)", f"v(xdrv.x{name}.ng)"]
    wave = ngspice.read_wrdata(env["folder"] / "power.txt", names)
    time = wave["time"]
    figures = {}

    # supply power over whole 1010 periods once the pattern has settled
    start = (100 + POWER_SETTLE_BITS * BIT_PS) * 1e-12
    stop = start + POWER_BITS * BIT_PS * 1e-12
    figures["drv_mw"] = 1e3 * dm.average_power(time, -wave["i(vsup)"], vdd, start, stop)
    figures["pre_mw"] = 1e3 * dm.average_power(time, -wave["i(vpre)"], vdd, start, stop)

    # break-before-make, coded and d-side units first, then the dm side
    switch = (100 + (POWER_SETTLE_BITS + POWER_BITS) * BIT_PS) * 1e-12
    windows = {"d": (start, stop), "m": (switch + DEEMPH_SETTLE_BITS * BIT_PS * 1e-12,
                                          switch + (DEEMPH_SETTLE_BITS + POWER_BITS) * BIT_PS * 1e-12)}
    rise, fall = [], []
    for name in slices:
        spans = [windows["m"]] if name[0] == "m" else [windows["d"]] if name[0] == "d" else windows.values()
        for first, last in spans:
            inside = (time >= first) & (time <= last)
            margins = dm.break_before_make(time[inside], wave[f"v(xdrv.x{name}.pg)"][inside],
                                           wave[f"v(xdrv.x{name}.ng)"][inside], vdd, BBM_FRACTION)
            if len(margins["rise"]) < POWER_BITS // 2 - 1 or len(margins["fall"]) < POWER_BITS // 2 - 1:
                raise dm.MeasureError(f"slice {name}: too few edges for break-before-make")
            rise += margins["rise"]
            fall += margins["fall"]
    figures["bbm_rise_ps"] = 1e12 * min(rise)
    figures["bbm_fall_ps"] = 1e12 * min(fall)
    return figures


def main():
    env = environment()
    codes = NOMINAL_CODES[env["corner"]]
    plan = static_plan(env["vdd"], codes)
    figures = {}
    for name, deck in (("static", static_deck(env, plan)), ("power", power_deck(env, codes))):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        ngspice.run(deck, env["folder"], name)
        figures[f"cpu_{name}_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures.update(static_figures(env, plan, codes))
    figures.update(power_figures(env, codes))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, dm.MeasureError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
