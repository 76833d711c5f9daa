"""ngspice characterisation of the blocks for the real-number model, one corner a call."""

import math
import os
import re
from pathlib import Path

import numpy as np

from measure import mismatch, ngspice, prbs
from measure.launch import bit_boundary
from measure import model_char as mc

import model_params as mp

ROOT = Path(__file__).resolve().parents[1]

UI = 62.5e-12
PERIOD = 2 * UI
DEEMPH_UNITS = 15
CODES = (40, 80)
FORCE_STEP = 0.010
RAMP = 0.040
WINDOW = 400e-12
REPLICA_WINDOW_PS = 600
SOURCE_EDGE = 20e-12
PULSE_GAP = 3.1e-9
PULSE_START = 1.5e-9
FLIGHT = {"short": 78e-12, "long": 260e-12}
SWEEP_FROM = 15e-12
SWEEP_STEP = 2.5e-12
# The sweep reaches 82.5 ps past the flight time, because with doubled wire loads the
# long-mode sampling instant at ss lies beyond the 67.5 ps where it used to end.
SWEEP_COUNT = 28
READ_AFTER = 57e-12
CLOCK_SETTLE = 1.0e-9
TRIM_CODES = (0, 15, 31, -15, -31)
TRACK_PHASES = ((18, 5e-3), (6, 1.25e-3), (8, 0.3e-3))
TRACK_AVERAGE = 6
DATA_WIRE_UM = 40

# mismatch seeds of samplers 0 and 1, shared with the lane bench
SAMPLER_SEEDS = (1, 2)
CLOCK_WIRE_UM = 20
# ser16's run of ones that gives the data pulse, and in short mode the PRBS7 periods after it
RUN_BITS = 16
STREAM_PERIODS = 3


class CharacterisationError(RuntimeError):
    pass


def environment(folder=None):
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD") + (() if folder else ("SIGNOFF_DIR",))
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise CharacterisationError(f"{', '.join(missing)} not set; run it through signoff")
    folder = Path(folder or os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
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


# port lists read from the subcircuits, so a changed cell fails loudly here

def subckt_ports(path, name, depth=0):
    joined = []
    text = Path(path).read_text()
    for line in text.splitlines():
        fields = line.split()
        if depth < 3 and len(fields) == 2 and fields[0].lower() == ".include":
            try:
                return subckt_ports(fields[1].strip('"'), name, depth + 1)
            except CharacterisationError:
                continue
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [f for f in fields[2:] if "=" not in f]
    raise CharacterisationError(f"{path} holds no subcircuit {name}")


def instance(name, cell, ports, nets):
    """Instance line with every port mapped through NETS, a dict or a function of the port name."""
    mapped = []
    for port in ports:
        net = nets(port) if callable(nets) else nets.get(port)
        if net is None:
            raise CharacterisationError(f"{cell} port {port} has no net in this deck")
        mapped.append(net)
    return f"X{name} {' '.join(mapped)} {cell}"


def driver_nets(d, db, pu, pd, en, txp, txn):
    """Net of each sst_driver port, for either of its port lists."""
    def net(port):
        fixed = {"d": d, "db": db, "dm": d, "dmb": db, "txp": txp, "txn": txn, "vdd": "vdd",
                 "vss": "0", "en": en, "dm_en": en}
        if port in fixed:
            return fixed[port]
        match = re.fullmatch(r"(zpu|pu_en|zpd|pd_en|deemph)(\d)", port)
        if not match:
            return None
        kind, bit = match.group(1), int(match.group(2))
        if kind == "deemph":
            return "0"
        return (pu if kind in ("zpu", "pu_en") else pd)[bit]
    return net


def sampler_nets(inp, inn, clk, trim, q, qb):
    def net(port):
        fixed = {"inp": inp, "inn": inn, "clk": clk, "rst": "0", "q": q, "qb": qb, "vdd": "vdd", "vss": "0"}
        if port in fixed:
            return fixed[port]
        match = re.fullmatch(r"t(\d)", port)
        return trim[int(match.group(1))] if match else None
    return net


def preamble(title, env, extra=()):
    lines = [title, f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {path}" for path in extra]
    lines += ["Vdd vdd 0 {vdd}", ""]
    return lines


def control(env, name, stop, step, vectors, uic=False, max_step=None):
    option = f" 0 {max_step:.4g}" if max_step else ""
    return [
        ".options klu method=gear",
        ".control",
        f"tran {step:.4g} {stop:.6g}{option}{' uic' if uic else ''}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['folder']}/{name}.txt {' '.join(vectors)}",
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]


def run(env, name, lines, vectors):
    ngspice.run("\n".join(lines) + "\n", env["folder"], name)
    return ngspice.read_wrdata(env["folder"] / f"{name}.txt", ["time"] + vectors)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def held(levels, window, edge=SOURCE_EDGE):
    """PWL points that hold levels[k] through window k, moving in EDGE at each start."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(k * window, levels[k - 1]), (k * window + edge, levels[k])]
    return points


# driver impedance against code

def driver_impedance(env, windows, name, capacitance=True):
    """Pull-up and pull-down impedance of the transistor driver with d high, one figure a window pair.

    WINDOWS holds (code_pu, code_pd). Each pair of windows forces txp around 3/4 of the supply
    and txn around 1/4, a step apart, so the pull-up and pull-down are measured at once near
    their levels into the termination. After a window that holds the first codes, a last pair ramps both outputs up and down, and the
    current difference at the same level gives the output capacitance.
    """
    vdd = env["vdd"]
    plan = [("settle", windows[0], 0.0)]
    for codes in windows:
        plan += [("a", codes, -FORCE_STEP), ("b", codes, FORCE_STEP)]
    # The enables take about 200 ps to settle after a code change at ss with doubled loads, so
    # the ramps follow a window that holds their codes.
    if capacitance:
        plan += [("settle", windows[0], 0.0), ("up", windows[0], 0.0), ("down", windows[0], 0.0)]
    stop = len(plan) * WINDOW

    def forced(level):
        points = [(0.0, level)]
        for k, (tag, _, offset) in enumerate(plan):
            start = k * WINDOW
            if tag == "up":
                points += [(start + SOURCE_EDGE, level - RAMP / 2), (start + WINDOW, level + RAMP / 2)]
            elif tag == "down":
                points += [(start + SOURCE_EDGE, level + RAMP / 2), (start + WINDOW, level - RAMP / 2)]
            else:
                points += [(start, points[-1][1]), (start + SOURCE_EDGE, level + offset)]
        return points

    lines = preamble(f"* model bench: driver impedance ({name})", env, [ROOT / "spice" / "sst_driver.sp"])
    pu = [f"pu{k}" for k in range(7)]
    pd = [f"pd{k}" for k in range(7)]
    for k in range(7):
        lines.append(f"Vpu{k} pu{k} 0 {pwl(held([vdd * (w[1][0] >> k & 1) for w in plan], WINDOW))}")
        lines.append(f"Vpd{k} pd{k} 0 {pwl(held([vdd * (w[1][1] >> k & 1) for w in plan], WINDOW))}")
    lines += ["Vd d 0 {vdd}", "Vdb db 0 0", "Ven en 0 {vdd}"]
    ports = subckt_ports(ROOT / "spice" / "sst_driver.sp", "sst_driver")
    lines.append(instance("drv", "sst_driver", ports, driver_nets("d", "db", pu, pd, "en", "txp", "txn")))
    lines.append(f"Vfp txp 0 {pwl(forced(0.75 * vdd))}")
    lines.append(f"Vfn txn 0 {pwl(forced(0.25 * vdd))}")
    vectors = ["v(txp)", "v(txn)", "i(vfp)", "i(vfn)"]
    wave = run(env, name, lines + control(env, name, stop, 2e-12, vectors), vectors)
    time = wave["time"]

    def at(k, vector):
        return mc.settled_mean(time, wave[vector], k * WINDOW, (k + 1) * WINDOW)

    found = []
    for index in range(len(windows)):
        a, b = 1 + 2 * index, 2 + 2 * index
        found.append((mc.small_signal_ohm(at(a, "v(txp)"), at(a, "i(vfp)"), at(b, "v(txp)"), at(b, "i(vfp)")),
                      mc.small_signal_ohm(at(a, "v(txn)"), at(a, "i(vfn)"), at(b, "v(txn)"), at(b, "i(vfn)"))))

    if not capacitance:
        return found, None

    # output capacitance: same level, opposite slopes
    up, down = len(plan) - 2, len(plan) - 1
    slope = RAMP / (WINDOW - SOURCE_EDGE)
    capacitance = []
    for vector, current in (("v(txp)", "i(vfp)"), ("v(txn)", "i(vfn)")):
        mid = [(k + 0.5) * WINDOW + SOURCE_EDGE / 2 for k in (up, down)]
        i_up = np.interp(mid[0], time, wave[current])
        i_down = np.interp(mid[1], time, wave[current])
        # current out of the pad falls as the pad is charged faster
        capacitance.append(float((i_down - i_up) / (2 * slope)))
    return found, capacitance


# pulse responses through pads, channel, termination and the samplers' inputs

def lane_end(mode, prefix, p, n, term):
    """Receive-side pads and the data termination; the termination is on in long mode only."""
    enable = "vdd" if term else "0"
    return [
        f"Cpad_{prefix}p {p} 0 {{150f*cscale}}",
        f"Cpad_{prefix}n {n} 0 {{150f*cscale}}",
        f"Cw_{prefix}p {p} 0 {{0.2f*{DATA_WIRE_UM}*cscale*wire_scale}}",
        f"Cw_{prefix}n {n} 0 {{0.2f*{DATA_WIRE_UM}*cscale*wire_scale}}",
        f"Xterm_{prefix} {p} {n} {enable} ct_{prefix} vdd 0 rx_term",
    ]


def source_pair(name, p, n, z, c_out, launches, vdd, width=UI):
    """A driver's Thevenin stand-in: 0 to VDD pulses on P (VDD to 0 on N) behind Z, with its output capacitance."""
    high = [(0.0, 0.0)]
    for t in launches:
        high += [(t - SOURCE_EDGE / 2, 0.0), (t + SOURCE_EDGE / 2, vdd),
                 (t + width - SOURCE_EDGE / 2, vdd), (t + width + SOURCE_EDGE / 2, 0.0)]
    low = [(t, vdd - v) for t, v in high]
    return [
        f"V{name}p {name}_sp 0 {pwl(high)}",
        f"V{name}n {name}_sn 0 {pwl(low)}",
        f"R{name}p {name}_sp {p} {z:.6g}",
        f"R{name}n {name}_sn {n} {z:.6g}",
        f"C{name}op {p} 0 {c_out:.6g}",
        f"C{name}on {n} 0 {c_out:.6g}",
    ]


def aggressor_pair(name, p, n, launches, vdd):
    """A neighbouring lane as the lane bench sends it: one-UI pulses from LAUNCHES behind its source resistance."""
    import lane

    high = [(0.0, 0.0)]
    for t in launches:
        high += [(t - lane.EDGE / 2, 0.0), (t + lane.EDGE / 2, vdd),
                 (t + UI - lane.EDGE / 2, vdd), (t + UI + lane.EDGE / 2, 0.0)]
    low = [(t, vdd - v) for t, v in high]
    return [
        f"V{name}p {name}_sp 0 {pwl(high)}",
        f"V{name}n {name}_sn 0 {pwl(low)}",
        f"R{name}p {name}_sp {p} {lane.R_SOURCE:g}",
        f"R{name}n {name}_sn {n} {lane.R_SOURCE:g}",
        f"Cpad_{name}p {p} 0 {{150f*cscale}}",
        f"Cpad_{name}n {n} 0 {{150f*cscale}}",
    ]


def aggressor_far_end(mode, name, p, n):
    lines = [f"Cpad_{name}p {p} 0 {{150f*cscale}}", f"Cpad_{name}n {n} 0 {{150f*cscale}}"]
    if mode == "long":
        lines += [f"R{name}p {p} {name}_ct {{50*rscale}}", f"R{name}n {n} {name}_ct {{50*rscale}}",
                  f"C{name}ct {name}_ct 0 {{300f*cscale}}", f"R{name}ct {name}_ct mid 10k"]
    return lines


def parked_samplers(env, p, n):
    ports = subckt_ports(env["netlist"], "sa_sampler")
    zero = ["0"] * 6
    return [instance(f"s{k}", "sa_sampler", ports, sampler_nets(p, n, "0", zero, f"q{k}", f"qb{k}"))
            for k in range(2)] + [f"Cq{k} q{k} 0 1f\nCqb{k} qb{k} 0 1f" for k in range(2)]


def phase_points(k, stop, vdd):
    """PWL points of the lane bench's phase K up to STOP, held at its level from there on."""
    import lane

    period = 4 * UI
    rise = (lane.T_CK0 + k * UI) % period
    high = (-rise) % period < period / 2
    points = [(0.0, vdd if high else 0.0)]
    edge = rise if not high else (rise + period / 2) % period
    while edge + lane.EDGE / 2 < stop:
        level = points[-1][1]
        points += [(edge - lane.EDGE / 2, level), (edge + lane.EDGE / 2, vdd - level)]
        edge += period / 2
    return points


def stream_sources(bits, first, vdd):
    """PWL points of ser_mux4's four input streams that send BITS in the slots from FIRST on.

    Stream k leaves in the slot that phase k + 1 opens, so FIRST must be such a slot of stream
    0. A stream is inverted and captured two UI before its slot, so each level is held for the
    four UI around that capture.
    """
    streams = [[(0.0, vdd)] for _ in range(4)]
    for j, bit in enumerate(list(bits) + [0] * 4):
        stream = streams[j % 4]
        change = first + (j - 4) * UI
        level = 0.0 if bit else vdd
        if level != stream[-1][1]:
            stream += [(change, stream[-1][1]), (change + SOURCE_EDGE, level)]
    return streams


# the transmit die as lane_tx and ser16 wire it, read from their netlists

def subckt_body(path, name):
    """Port list and element lines of subcircuit NAME in PATH, continuations joined, comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = []
            for element in lines[index + 1:]:
                if element.split()[0].lower() == ".ends":
                    return [f for f in fields[2:] if "=" not in f], body
                body.append(element)
            break
    raise CharacterisationError(f"{path} holds no complete subcircuit {name}")


def instance_nets(line, ports):
    """Port to net of an X line against the cell's PORTS."""
    fields = [f for f in line.split()[1:] if "=" not in f]
    nets, cell = fields[:-1], fields[-1]
    if len(nets) != len(ports):
        raise CharacterisationError(f"{line.split()[0]}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    return dict(zip(ports, nets))


def find_instance(body, cell, nets=()):
    """The one X line of CELL in BODY that reaches every net in NETS."""
    found = [line for line in body if line[0] in "xX" and [f for f in line.split() if "=" not in f][-1] == cell
             and set(nets) <= set(line.split()[1:])]
    if len(found) != 1:
        raise CharacterisationError(f"{len(found)} instances of {cell} on {', '.join(nets) or 'any net'}, one expected")
    return found[0]


def capacitor_loads(body, nets, ground, prefix):
    """The capacitors of BODY from a net in NETS (a dict of net to deck net) to GROUND, on the deck's nets."""
    out = []
    for line in body:
        fields = line.split()
        if fields[0][0] not in "cC" or len(fields) < 4:
            continue
        a, b = fields[1], fields[2]
        if b in nets and a == ground:
            a, b = b, a
        if a in nets and b == ground:
            out.append(f"C{prefix}_{fields[0][1:]} {nets[a]} 0 {' '.join(fields[3:])}")
    return out


def lane_tx_loads(nets):
    """The capacitors that lane_tx puts on NETS (its own net names), each from the net to ground."""
    _, body = subckt_body(ROOT / "spice" / "lane_tx.sp", "lane_tx")
    return capacitor_loads(body, {net: net for net in nets}, "vss", "tx")


def transmit_die(env, transmit=ROOT / "spice" / "lane_tx.sp", serialiser=ROOT / "spice" / "ser16.sp"):
    """ser16's last stage with every load that lane_tx and ser16 put on the phases, d, db and the pads.

    Returns the deck lines of the stage and its loads, on the nets s0..s3 (the streams it
    takes), ck0..ck3, d, db, txp and txn. The stage is the ser_mux4 of ser16 that drives the
    nets lane_tx takes to the data driver's d and db, so a changed netlist moves the deck.
    """
    driver_ports = subckt_ports(ROOT / "spice" / "sst_driver.sp", "sst_driver")
    ser_ports, ser_body = subckt_body(serialiser, "ser16")
    _, tx_body = subckt_body(transmit, "lane_tx")
    driver = instance_nets(find_instance(tx_body, "sst_driver", ["txp", "txn"]), driver_ports)
    ser_nets = instance_nets(find_instance(tx_body, "ser16", [driver["d"], driver["db"]]), ser_ports)
    inside = {net: port for port, net in ser_nets.items()}
    phases = [f"ck{k}" for k in range(4)]
    if any(ser_nets.get(net) != net for net in phases):
        raise CharacterisationError("lane_tx does not take its phases to ser16's ck0 to ck3")

    # on the deck: lane_tx's d, db, pads and phases keep their names
    deck = {driver["d"]: "d", driver["db"]: "db", "txp": "txp", "txn": "txn"}
    deck.update({net: net for net in phases})
    inner = {inside[driver["d"]]: "d", inside[driver["db"]]: "db"}
    inner.update({net: net for net in phases})
    outputs = {inside[driver["d"]], inside[driver["db"]]}
    mux_ports = subckt_ports(env["netlist"], "ser_mux4")
    stage_line = find_instance(ser_body, "ser_mux4", list(outputs))
    stage = instance_nets(stage_line, mux_ports)
    streams = [stage[f"d{k}"] for k in range(4)]
    for port, net in stage.items():
        if port not in [f"d{k}" for k in range(4)] and net not in inner and net not in ("vdd", "vss"):
            raise CharacterisationError(f"ser16's last stage has {port} on {net}, which the deck does not drive")
    mapped = {**inner, **{net: f"s{k}" for k, net in enumerate(streams)}, "vdd": "vdd", "vss": "0"}
    lines = ["Xlast " + " ".join(mapped[stage[port]] for port in mux_ports) + " ser_mux4"]
    others = [line for line in ser_body
              if line != stage_line and line[0] not in "cC" and set(line.split()[1:]) & outputs]
    if others:
        raise CharacterisationError(f"ser16 has more than its last stage on d and db: {others[0].split()[0]}")
    lines += capacitor_loads(ser_body, inner, "vss", "ser")
    lines += capacitor_loads(tx_body, deck, "vss", "tx")
    return lines


def data_driver(env, launch, codes, bits):
    """The transistor driver at CODES behind ser16's last stage, sending BITS on txp from the first slot after LAUNCH.

    Returns the deck lines and the start of that slot, the rising edge of the phase that opens it.
    The lane bench's phases run until the last bit has left and then stop, which keeps the
    mux quiet, and cheap, for the rest of the deck.
    """
    import lane

    vdd = env["vdd"]
    opens = lane.T_CK0 + UI
    first = opens + 4 * UI * math.ceil((launch - opens) / (4 * UI))
    park = first + (len(bits) + 2) * UI
    lines = ["Ven en 0 {vdd}", "Vdm dm 0 0", "Vdmb dmb 0 {vdd}"]
    for k in range(4):
        lines += [f"Vck{k} cks{k} 0 {pwl(phase_points(k, park, vdd))}", f"Rck{k} cks{k} ck{k} {lane.R_SOURCE:g}"]
    for k, points in enumerate(stream_sources(bits, first, vdd)):
        lines.append(f"Vs{k} s{k} 0 {pwl(points)}")
    lines += transmit_die(env)
    pu = ["vdd" if codes[0] >> k & 1 else "0" for k in range(7)]
    pd = ["vdd" if codes[1] >> k & 1 else "0" for k in range(7)]
    ports = subckt_ports(ROOT / "spice" / "sst_driver.sp", "sst_driver")
    nets = driver_nets("d", "db", pu, pd, "en", "txp", "txn")
    lines.append(instance("drv", "sst_driver", ports, lambda port: {"dm": "dm", "dmb": "dmb"}.get(port) or nets(port)))
    return lines, first


def pad_crossing(time, diff, launch, mode, name="driver", with_level=False):
    """Rising crossing of a one-UI pulse at the TX pads, within two UI after LAUNCH, and its level WITH_LEVEL."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    window = (time > launch) & (time < launch + 2 * UI)
    if not window.any():
        raise CharacterisationError(f"{mode}: no {name} pad samples after the launch")

    # With the far end open, a one-UI pulse at the pads only just reaches zero for a round
    # trip, so its zero crossing marks its top and put the data pulse 10 ps late at tt. At ss
    # with doubled wire loads it stays 26 mV short of zero. Short mode therefore takes the
    # crossing at half the pulse's own height.
    before = np.interp(launch - SOURCE_EDGE, time, diff)
    level = 0.5 * (before + diff[window].max()) if mode == "short" else 0.0
    if before >= level:
        raise CharacterisationError(f"{mode}: the {name} pads start at {before:.3f} V, not below the crossing")

    crossings = mc.rising_crossings(time, diff, level)
    crossings = crossings[(crossings > launch) & (crossings < launch + 2 * UI)]
    if crossings.size != 1:
        raise CharacterisationError(f"{mode}: the {name} pads cross {crossings.size} times after the launch")
    if with_level:
        return float(crossings[0]), float(level)
    return float(crossings[0])


def run_fall(time, diff, rise, level, bits, mode):
    """Falling crossing of a run of BITS ones at the TX pads, at the rise's LEVEL mirrored."""
    falls = mc.rising_crossings(time, -np.asarray(diff, dtype=float), level)
    falls = falls[(falls > rise + (bits - 0.5) * UI) & (falls < rise + (bits + 0.5) * UI)]
    if falls.size != 1:
        raise CharacterisationError(f"{mode}: the data pads fall {falls.size} times where the run of {bits} ends")
    return float(falls[0])


def departure(time, diff, after, mode):
    """Last sample before the pads leave the level they hold at AFTER by a tenth of it, 5 ps early."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    before = np.interp(after, time, diff)
    moved = time[(time > after) & (np.abs(diff - before) > 0.1 * abs(before))]
    if moved.size == 0:
        raise CharacterisationError(f"{mode}: the data pads never leave {before:.3f} V")
    return float(moved[0]) - 5e-12


def pulse_responses(env, mode, codes, edges, log=print):
    """Data pulse and both aggressors' crosstalk at the sampler input, on the model's grid.

    EDGES holds the transmit edge timing coefficients in s, keyed by the edge parameter names.
    """
    vdd = env["vdd"]
    lines = preamble(f"* model bench: pulse responses, {mode} mode", env,
                     [ROOT / "channel" / f"channel_{mode}.sp", ROOT / "spice" / "sst_driver.sp"])
    lines += ["Vmid mid 0 {vdd/2}"]

    # The data pulse comes from ser16's last stage and the transistor driver, taken from a
    # run of ones so that it carries no edge's history (the edge timing deck gives that). Its
    # time zero is its crossing at the transmit pads, as for the forwarded clock in clock_path,
    # while each aggressor's is its source edge, as in the lane bench.
    # In short mode the wave reflected at the open receiver reaches the driver again while it
    # switches later bits, which a run of ones never shows, so PRBS7 follows the run there and
    # the pulse is solved from it by least squares.
    bits = [1] * RUN_BITS + (list(prbs.prbs7(127 * STREAM_PERIODS)) if mode == "short" else [])
    driver_lines, first = data_driver(env, PULSE_START, codes, bits)
    launches = [first] + [first + len(bits) * UI + k * PULSE_GAP for k in (1, 2)]
    lines += driver_lines
    lines += aggressor_pair("a", "a1p_tx", "a1n_tx", launches[1:2], vdd)
    lines += aggressor_pair("b", "a2p_tx", "a2n_tx", launches[2:3], vdd)
    lines.append(f"Xch txp txn rxp rxn a1p_tx a1n_tx a1p_rx a1n_rx a2p_tx a2n_tx a2p_rx a2n_rx channel_{mode}")
    lines += lane_end(mode, "rx", "rxp", "rxn", mode == "long")
    lines += parked_samplers(env, "rxp", "rxn")
    lines += aggressor_far_end(mode, "a1", "a1p_rx", "a1n_rx")
    lines += aggressor_far_end(mode, "a2", "a2p_rx", "a2n_rx")
    stop = launches[-1] + PULSE_GAP
    vectors = ["v(rxp)", "v(rxn)", "v(txp)", "v(txn)", "v(a1p_tx)", "v(a1n_tx)"]
    # Start from zero and let the line settle before the first pulse: the operating point of
    # the open short channel with the samplers behind it does not converge at ff.
    wave = run(env, f"pulse_{mode}", lines + control(env, f"pulse_{mode}", stop, 1e-12, vectors, uic=True,
                                                     max_step=2e-12), vectors)
    pads = wave["v(txp)"] - wave["v(txn)"]
    launches[0], level = pad_crossing(wave["time"], pads, departure(wave["time"], pads, first, mode), mode,
                                      with_level=True)
    diff = wave["v(rxp)"] - wave["v(rxn)"]
    step = mp.PULSE_STEP_PS * 1e-12
    out = {}
    for kind, launch in zip(mp.KINDS, launches):
        out[kind], _ = mc.pulse_samples(wave["time"], diff, launch, step, mp.PULSE_COUNT, 0.2e-9)
    if mode == "short":
        # The stream's own bit grid at the pads sets the time zero, found from its zero crossings
        # as the lane bench finds the grid that it places the model's bits on. Edges after a long
        # run leave late in short mode, so the run's crossing would put the pulse about 10 ps late.
        after_run = launches[0] + RUN_BITS * UI
        grid = bit_boundary(wave["time"], pads, UI, launches[0], start=after_run)
        # The stream's edges also move with their history, and the model adds that from the edge
        # timing deck, so the fit takes it out as the model puts it in rather than count it twice.
        jumps = np.diff(bits, prepend=bits[0]) * mc.edge_shifts(bits, edges)
        out["pulse"], left = mc.pulse_from_stream(wave["time"], diff, bits, grid, UI, step, mp.PULSE_COUNT,
                                                  grid + mp.PULSE_COUNT * step, grid + (len(bits) - 1) * UI, jumps)
        log(f"{mode}: data pulse from {len(bits) - RUN_BITS} PRBS7 bits, {1e3 * left:.1f} mV rms left by the fit, "
            f"bit grid {1e12 * (grid - launches[0]):+.1f} ps from the run's crossing")
    else:
        late = run_fall(wave["time"], pads, launches[0], level, RUN_BITS, mode) - launches[0] - RUN_BITS * UI
        out["pulse"] = mc.pulse_from_run(out["pulse"], round(UI / step), RUN_BITS, late / step)
    return out


# transmit edge timing through ser16 and the driver

EDGE_WORDS = 4
EDGE_LOAD_OHM = 50.0


def word_sources(bits, launches, vdd, stop):
    """PWL text of each txd bit: word 0 from the start, word n from LAUNCH after clk_word edge n."""
    import ser16

    words = np.asarray(bits).reshape(-1, 16)
    sources = []
    for k in range(16):
        level = int(words[0, k])
        points = [(0.0, level * vdd)]
        for n in range(1, len(words)):
            new = int(words[n, k])
            if new != level:
                start = launches[n] + ser16.LAUNCH
                points += [(start, level * vdd), (start + ser16.TXD_EDGE, new * vdd)]
                level = new
        points.append((stop, level * vdd))
        sources.append(" ".join(f"{a:.5e} {b:.4f}" for a, b in points))
    return sources


def edge_timing(env, codes, log=print):
    """Shift of each transmit edge against the bits before it, ser16 and the driver at CODES.

    ser16 starts from zero with its dividers set, as in its own bench, and a first short run finds
    clk_word. The driver sends PRBS7 words into the line impedance, so the pads carry no channel
    ISI and every crossing moves only with the transmitter's own memory.
    """
    import ser16

    vdd = env["vdd"]
    paths = {"SIGNOFF_HEADER": env["header"], "SIGNOFF_NETLIST": env["netlist"]}
    text = ser16.deck(paths, vdd, [ser16.held_low(ser16.PHASE_STOP)] * 16, ser16.PHASE_STOP, ["v(clk_word)"],
                      str(env["folder"] / "edge_phase.txt"))
    ngspice.run(text, env["folder"], "edge_phase")
    wave = ngspice.read_wrdata(env["folder"] / "edge_phase.txt", ["time", "v(clk_word)"])
    try:
        edges = ser16.word_edges(wave["time"], wave["v(clk_word)"], vdd, ser16.SETTLE)
    except RuntimeError as error:
        raise CharacterisationError(f"edge timing: {error}") from error
    launches = edges[0] + ser16.WORD * np.arange(EDGE_WORDS)
    bits = prbs.prbs7(16 * EDGE_WORDS)
    # The bus holds the first word from the start, so the first capture already sends it. It
    # leaves the pads about one word later, and the last word is read to its end.
    first_out = edges[0] + ser16.WORD + 4 * UI
    stop = launches[-1] + 2 * ser16.WORD + 0.1e-9
    sources = word_sources(bits, launches, vdd, stop)

    lines = preamble("* model bench: transmit edge timing", env,
                     [ROOT / "spice" / "ser16.sp", ROOT / "spice" / "sst_driver.sp"])
    lines += ["Vmid mid 0 {vdd/2}", "Ven en 0 {vdd}"]
    width = ser16.PERIOD / 2 - ser16.CK_EDGE
    for k in range(4):
        delay = ser16.CK_DELAY + k * UI
        lines += [f"Vck{k} ck{k}_src 0 pulse(0 {vdd} {delay:.4e} {ser16.CK_EDGE:.3e} {ser16.CK_EDGE:.3e} "
                  f"{width:.4e} {ser16.PERIOD:.4e})", f"Rck{k} ck{k}_src ck{k} {ser16.CK_SOURCE_OHM}"]
    for k in range(16):
        lines += [f"Vtxd{k} txd{k}_src 0 pwl({sources[k]})", f"Rtxd{k} txd{k}_src txd{k} {ser16.TXD_SOURCE_OHM}"]
    txd = " ".join(f"txd{k}" for k in range(16))
    # as in lane_tx: ym carries the previous bit true, so it drives dmb
    lines.append(f"X1 {txd} ck0 ck1 ck2 ck3 clk_word d db dmb dm vdd 0 ser16")
    lines.append("Cclk_word clk_word 0 {5f*cscale + 0.2f*50*cscale*wire_scale}")
    lines += lane_tx_loads(["d", "db", "dm", "dmb", "txp", "txn"] + [f"ck{k}" for k in range(4)])
    pu = ["vdd" if codes[0] >> k & 1 else "0" for k in range(7)]
    pd = ["vdd" if codes[1] >> k & 1 else "0" for k in range(7)]
    ports = subckt_ports(ROOT / "spice" / "sst_driver.sp", "sst_driver")
    nets = driver_nets("d", "db", pu, pd, "en", "txp", "txn")
    lines.append(instance("drv", "sst_driver", ports,
                          lambda port: {"dm": "dm", "dmb": "dmb"}.get(port) or nets(port)))
    lines += [f"Rload_p txp mid {EDGE_LOAD_OHM}", f"Rload_n txn mid {EDGE_LOAD_OHM}"]
    lines.append(".ic " + " ".join(f"v({inst}.{net})={level * vdd:.4f}"
                                   for inst, nets_ in ser16.START.items() for net, level in nets_.items()))
    vectors = ["v(txp)", "v(txn)", "v(clk_word)"]
    wave = run(env, "edge_timing", lines + control(env, "edge_timing", stop, 1e-12, vectors, uic=True,
                                                   max_step=ser16.STEP_MAX), vectors)
    coefficients, spread, left = mc.edge_timing_fit(wave["time"], wave["v(txp)"] - wave["v(txn)"], UI,
                                                    first_out, stop - 0.1e-9)
    log(f"transmit edges: {1e12 * spread:.2f} ps rms against the bit grid, {1e12 * left:.2f} ps after the fit; "
        + ", ".join(f"{name} {1e12 * value:.2f}" for name, value in coefficients.items()))
    return coefficients, spread, left


# forwarded clock: pad crossing, swing and the sampling instant of each sampler

def clock_path(env, mode, z, c_out):
    """Sampling instants after the clock source's edges, through the clock lane's channel and clk_rx.

    Each sampler sees a data step placed a little later against every successive clock edge.
    A step that comes before the sampling instant is caught, so the offset where catches end
    is the instant. The instants and the receive pads' crossing are returned from the clock's
    crossing at its transmit pads.
    """
    vdd = env["vdd"]
    edges = int(math.ceil((CLOCK_SETTLE + FLIGHT[mode]) / PERIOD)) + SWEEP_COUNT + 4
    first = int(math.ceil(CLOCK_SETTLE / PERIOD))
    rises = PULSE_START + PERIOD * np.arange(edges)
    lines = preamble(f"* model bench: clock path, {mode} mode", env, [ROOT / "channel" / f"channel_{mode}.sp"])
    lines += ["Vmid mid 0 {vdd/2}", "Vvddc vddc 0 {vdd}"]
    lines += source_pair("c", "tckp", "tckn", z, c_out, rises, vdd)
    lines += lane_tx_loads(["tckp", "tckn"])
    lines.append(f"Xch tckp tckn rckp rckn a1p_tx a1n_tx a1p_rx a1n_rx a2p_tx a2n_tx a2p_rx a2n_rx channel_{mode}")
    for k, node in enumerate(("a1p_tx", "a1n_tx", "a2p_tx", "a2n_tx")):
        lines.append(f"Ragg{k} {node} mid 50")
    lines += aggressor_far_end(mode, "a1", "a1p_rx", "a1n_rx")
    lines += aggressor_far_end(mode, "a2", "a2p_rx", "a2n_rx")
    lines += [
        "Cpad_rckp rckp 0 {150f*cscale}",
        "Cpad_rckn rckn 0 {150f*cscale}",
        f"Cw_rckp rckp 0 {{0.2f*{CLOCK_WIRE_UM}*cscale*wire_scale}}",
        f"Cw_rckn rckn 0 {{0.2f*{CLOCK_WIRE_UM}*cscale*wire_scale}}",
        "Xtermc rckp rckn vddc ctc vddc 0 rx_term",
    ]
    clk_ports = subckt_ports(env["netlist"], "clk_rx")
    clk_nets = {"inp": "rckp", "inn": "rckn", "ck": "ck", "ckb": "ckb", "ckd": "ckd", "ckdb": "ckdb",
                "ck_en": "vdd", "vdd": "vdd", "vss": "0"}
    lines.append(instance("clk", "clk_rx", clk_ports, clk_nets))
    lines += [
        "Xdiv ckd ckdb vdd di dib dq dqb vdd 0 div2",
        "Cdiv1 di 0 2f", "Cdiv2 dib 0 2f", "Cdiv3 dq 0 2f", "Cdiv4 dqb 0 2f",
        "Cw_ck ck 0 {0.2f*20*cscale*wire_scale}", "Cw_ckb ckb 0 {0.2f*20*cscale*wire_scale}",
        "Cw_ckd ckd 0 {0.2f*30*cscale*wire_scale}", "Cw_ckdb ckdb 0 {0.2f*30*cscale*wire_scale}",
    ]

    # data steps, one a clock period, alternating in sign
    offsets = FLIGHT[mode] + SWEEP_FROM + SWEEP_STEP * np.arange(SWEEP_COUNT)
    sweeps = []
    s_ports = subckt_ports(env["netlist"], "sa_sampler")
    for sampler, shift in ((0, 0.0), (1, UI)):
        times = rises[first:first + SWEEP_COUNT] + shift + offsets
        levels = [(-1) ** (k + 1) * 0.05 for k in range(SWEEP_COUNT)]
        points = [(0.0, 0.05)]
        for t, level in zip(times, levels):
            points += [(t - 5e-12, points[-1][1]), (t + 5e-12, level)]
        plus = [(t, vdd / 2 + v / 2) for t, v in points]
        minus = [(t, vdd / 2 - v / 2) for t, v in points]
        lines += [f"Vd{sampler}p d{sampler}p_s 0 {pwl(plus)}", f"Vd{sampler}n d{sampler}n_s 0 {pwl(minus)}",
                  f"Rd{sampler}p d{sampler}p_s d{sampler}p 50", f"Rd{sampler}n d{sampler}n_s d{sampler}n 50"]
        clock = "ck" if sampler == 0 else "ckb"
        lines.append(instance(f"s{sampler}", "sa_sampler", s_ports,
                              sampler_nets(f"d{sampler}p", f"d{sampler}n", clock, ["0"] * 6,
                                           f"q{sampler}", f"qb{sampler}")))
        lines += [f"Cq{sampler} q{sampler} 0 1f", f"Cqb{sampler} qb{sampler} 0 1f"]
        sweeps.append((times, levels))
    stop = rises[first + SWEEP_COUNT] + PERIOD + FLIGHT[mode] + SWEEP_FROM + SWEEP_STEP * SWEEP_COUNT + 60e-12
    vectors = ["v(rckp)", "v(rckn)", "v(q0)", "v(qb0)", "v(q1)", "v(qb1)", "v(ck)", "v(ckb)", "v(tckp)", "v(tckn)"]
    wave = run(env, f"clock_{mode}", lines + control(env, f"clock_{mode}", stop, 1e-12, vectors,
                                                       uic=True, max_step=1e-12), vectors)
    time = wave["time"]
    pad = wave["v(rckp)"] - wave["v(rckn)"]
    settled = time >= rises[first] - PERIOD
    crossings = mc.rising_crossings(time[settled], pad[settled])
    cross = mc.delay_after(rises[first:first + SWEEP_COUNT], crossings,
                           FLIGHT[mode] - PERIOD / 4, FLIGHT[mode] + 3 * PERIOD / 4)
    swing = float(np.ptp(pad[settled]))

    # Every time is taken from the clock's own crossing at its transmit pads, as the data
    # pulse's is from the data's.
    launched = mc.rising_crossings(time[settled], (wave["v(tckp)"] - wave["v(tckn)"])[settled])
    launch_delay = mc.delay_after(rises[first:first + SWEEP_COUNT], launched, 0.0, PERIOD / 2)
    instants = []
    for sampler, (times, levels) in enumerate(sweeps):
        decision = wave[f"v(q{sampler})"] - wave[f"v(qb{sampler})"]
        start = rises[first:first + SWEEP_COUNT] + (0.0 if sampler == 0 else UI)
        # read after the latest instant has resolved and before the next clock period's instant
        reads = start + offsets[-1] + READ_AFTER
        caught = [(np.interp(read, time, decision) > 0) == (level > 0) for read, level in zip(reads, levels)]
        instants.append(mc.flip_offset(times - start, caught) - launch_delay)
    return {"cross": cross - launch_delay, "swing": swing, "instants": instants}


# samplers: offset and trim curve by a tracking loop around each one

def cell_file(netlist, cell, depth=0):
    """The file among NETLIST and its includes that holds the subcircuit CELL."""
    text = Path(netlist).read_text()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return Path(netlist)
    for line in text.splitlines():
        fields = line.split()
        if depth < 3 and len(fields) == 2 and fields[0].lower() == ".include":
            try:
                return cell_file(fields[1].strip('"'), cell, depth + 1)
            except CharacterisationError:
                continue
    raise CharacterisationError(f"{netlist} holds no subcircuit {cell}")


def sampler_thresholds(env, codes, device_offsets=None):
    """Input threshold of one nominal sampler at each trim code, in V.

    A behavioural integrator moves each sampler's differential input against its last decision,
    in steps that shrink from phase to phase, so the input dithers around the threshold. Its
    mean over the last cycles is the threshold, the mean of the after-high and after-low values.
    """
    vdd = env["vdd"]
    cycles = sum(count for count, _ in TRACK_PHASES)
    start = 0.3e-9
    stop = start + cycles * PERIOD
    slope = [(0.0, TRACK_PHASES[0][1])]
    t = start
    for count, step in TRACK_PHASES:
        slope += [(t, slope[-1][1]), (t + 10e-12, step)]
        t += count * PERIOD
    lines = preamble("* model bench: sampler thresholds by tracking", env)
    lines += [
        "Vbench vbench 0 {vdd}",
        f"Vclock clock_source 0 pulse(0 {{vdd}} {start + 30e-12:.4g} 8p 8p {PERIOD / 2 - 8e-12:.4g} {PERIOD:.4g})",
        f"Vslope slope 0 {pwl(slope)}",
    ]
    ports = subckt_ports(env["netlist"], "sa_sampler")
    device_offsets = device_offsets or [""] * len(codes)
    for index, (code, offsets) in enumerate(zip(codes, device_offsets)):
        word = mp.trim_word(code)
        trim = [f"t{index}_{k}" for k in range(6)]
        lines += [f"Vt{index}_{k} t{index}_{k} 0 {vdd * (word >> k & 1)}" for k in range(6)]
        lines += [
            f"Rclock{index} clock_source clock_in{index} 100",
            f"Nbuf{index}a clock_mid{index} clock_in{index} vbench vbench pmos_lvt l=20n nfin=2",
            f"Nbuf{index}b clock_mid{index} clock_in{index} 0 0 nmos_lvt l=20n nfin=2",
            f"Nbuf{index}c clk{index} clock_mid{index} vbench vbench pmos_lvt l=20n nfin=6",
            f"Nbuf{index}d clk{index} clock_mid{index} 0 0 nmos_lvt l=20n nfin=6",
            f"Cmid{index} clock_mid{index} 0 {{0.15f*cscale*wire_scale}}",
            f"Cclk{index} clk{index} 0 {{0.2f*5*cscale*wire_scale}}",
            # the loop: one clock period of slope a decision, against the decision
            f"Cx{index} x{index} 0 1p",
            f"Bx{index} x{index} 0 I = v(slope) * 1p / {PERIOD:.6g} * (v(q{index}) - v(qb{index})) / {vdd}",
            f"Bp{index} p{index}_s 0 V = {vdd / 2} + v(x{index}) / 2",
            f"Bn{index} n{index}_s 0 V = {vdd / 2} - v(x{index}) / 2",
            f"Rp{index} p{index}_s p{index} 50",
            f"Rn{index} n{index}_s n{index} 50",
            instance(f"s{index}", "sa_sampler", ports,
                     sampler_nets(f"p{index}", f"n{index}", f"clk{index}", trim, f"q{index}", f"qb{index}"))
            + (f" {offsets}" if offsets else ""),
            f"Cq{index} q{index} 0 1f",
            f"Cqb{index} qb{index} 0 1f",
            f".ic v(x{index})=0",
        ]
    vectors = [f"v(x{index})" for index in range(len(codes))]
    wave = run(env, "samplers", lines + control(env, "samplers", stop, 1e-12, vectors, uic=True, max_step=2e-12),
               vectors)
    thresholds = []
    for index, code in enumerate(codes):
        value = mc.settled_mean(wave["time"], wave[f"v(x{index})"], stop - TRACK_AVERAGE * PERIOD, stop, tail=1.0)
        if abs(value) > 0.1:
            raise CharacterisationError(f"the tracking loop of trim code {code} ran away to {1e3 * value:.0f} mV")
        thresholds.append(value)
    return thresholds


# the bundle's replica (zcal_replica) against code, with the half units

REPLICA_CODES = (40, 80)
REPLICA_MID = 60


def replica_conductance(env):
    """Conductance of the replica's pull-up and pull-down banks, fixed part, per code step and half unit, in mS.

    Windows of the calibration bench's own replica deck: the pull-up bank against Rref at two codes and
    with the half unit, then the pull-down bank against the inner pull-up bank held at the middle
    code with its half unit.
    """
    import zcal
    import zcal_measure as zm

    vdd = env["vdd"]
    codes = list(REPLICA_CODES) + [REPLICA_MID]
    plan = [{"tag": f"pu{c}", "pu": c, "pu_half": 0, "pd": 0, "pd_half": 0} for c in codes]
    plan.append({"tag": "pu_half", "pu": REPLICA_MID, "pu_half": 1, "pd": 0, "pd_half": 0})
    plan += [{"tag": f"pd{c}", "pu": REPLICA_MID, "pu_half": 1, "pd": c, "pd_half": 0} for c in codes]
    plan.append({"tag": "pd_half", "pu": REPLICA_MID, "pu_half": 1, "pd": REPLICA_MID, "pd_half": 1})
    # The replica's middle node settles for about 200 ps after a pull-down code step at ss with
    # doubled loads, longer than the calibration bench's windows, so these windows are longer.
    ngspice.run(zcal.replica_deck(env, plan, window_ps=REPLICA_WINDOW_PS), env["folder"], "replica")
    wave = ngspice.read_wrdata(env["folder"] / "replica.txt", ["time", "v(zcal_pad)", "v(xrep.zcal_mid)", "i(vrref)"])
    window = REPLICA_WINDOW_PS * 1e-12

    def at(k, vector):
        return mc.settled_mean(wave["time"], wave[vector], k * window, (k + 1) * window)

    def pull_up(k):
        return zm.pull_up_resistance(vdd, at(k, "v(zcal_pad)"), at(k, "i(vrref)"))

    # the inner pull-up bank holds the middle code and its half unit, as bank A does in window 3
    reference = pull_up(3)

    def pull_down(k):
        return zm.pull_down_resistance(vdd, at(k, "v(xrep.zcal_mid)"), reference)

    out = {}
    for leg, first, measure in (("pu", 0, pull_up), ("pd", 4, pull_down)):
        g0, gunit = mc.conductance_fit(REPLICA_CODES, [measure(first + k) for k in range(len(REPLICA_CODES))])
        out[f"rep_g0_{leg}_ms"] = g0
        out[f"rep_gunit_{leg}_ms"] = gunit
        out[f"rep_half_{leg}_ms"] = 1e3 / measure(first + 3) - 1e3 / measure(first + 2)
    return out


def characterise(env, log=print, modes=mp.MODES):
    """Every model parameter at this corner, with the figures the bench prints.

    Only the channel modes in MODES get their pulse and clock decks. The other mode's values
    are left out, and the caller must fill them before the set is written.
    """
    vdd = env["vdd"]
    params = dict(mp.STATED)
    params["vdd_v"] = vdd
    figures = {}

    impedances, capacitance = driver_impedance(env, [(c, c) for c in CODES], "driver_codes")
    for leg, index in (("pu", 0), ("pd", 1)):
        g0, gunit = mc.conductance_fit([DEEMPH_UNITS + c for c in CODES], [z[index] for z in impedances])
        params[f"drv_g0_{leg}_ms"] = g0
        params[f"drv_gunit_{leg}_ms"] = gunit
        # nearest code to 50 ohm by the fit
        params[f"char_code_{leg}"] = float(min(range(128), key=lambda c: abs(1e3 / (g0 + gunit * (DEEMPH_UNITS + c)) - 50)))
        for code, z in zip(CODES, impedances):
            figures[f"char_z{leg}_{code}_ohm"] = z[index]
    c_out = 0.5 * sum(capacitance)
    figures["char_cout_ff"] = 1e15 * c_out

    def fitted(leg):
        return 1e3 / (params[f"drv_g0_{leg}_ms"] + params[f"drv_gunit_{leg}_ms"] * (DEEMPH_UNITS + params[f"char_code_{leg}"]))

    z = 0.5 * (fitted("pu") + fitted("pd"))
    log(f"driver: {z:.2f} ohm at codes {params['char_code_pu']:.0f}/{params['char_code_pd']:.0f}, "
        f"output capacitance {1e15 * c_out:.1f} fF")

    replica = replica_conductance(env)
    params.update(replica)
    for leg in ("pu", "pd"):
        figures[f"replica_{leg}_60_ohm"] = 1e3 / (replica[f"rep_g0_{leg}_ms"] + 60 * replica[f"rep_gunit_{leg}_ms"])
        figures[f"replica_{leg}_half_ratio"] = replica[f"rep_half_{leg}_ms"] / replica[f"rep_gunit_{leg}_ms"]
    log("replica: " + ", ".join(f"{name} {value:.4g}" for name, value in replica.items()))

    params["term_ohm"] = termination(env)
    figures["char_term_ohm"] = params["term_ohm"]

    edges, spread, left = edge_timing(env, (int(params["char_code_pu"]), int(params["char_code_pd"])), log)
    for name, value in edges.items():
        params[name] = 1e12 * value
    figures["edge_jitter_ps"] = 1e12 * spread
    figures["edge_fit_left_ps"] = 1e12 * left

    for mode in modes:
        responses = pulse_responses(env, mode, (int(params["char_code_pu"]), int(params["char_code_pd"])), edges, log)
        for kind, samples in responses.items():
            for k, value in enumerate(samples):
                params[f"{kind}_{mode}_{k}"] = float(value)
        clock = clock_path(env, mode, z, c_out)
        instant = 0.5 * (clock["instants"][0] + clock["instants"][1])
        params[f"clock_cross_{mode}_ps"] = 1e12 * clock["cross"]
        params[f"clk_delay_{mode}_ps"] = 1e12 * (instant - clock["cross"])
        params[f"clock_swing_{mode}_mv"] = 1e3 * clock["swing"]
        figures[f"clk_delay_{mode}_ps"] = params[f"clk_delay_{mode}_ps"]
        figures[f"sampler_skew_{mode}_ps"] = 1e12 * (clock["instants"][1] - clock["instants"][0])
        figures[f"pulse_peak_{mode}_mv"] = 1e3 * float(np.max(responses["pulse"]))
        log(f"{mode}: pulse peak {figures[f'pulse_peak_{mode}_mv']:.1f} mV, clock crossing "
            f"{params[f'clock_cross_{mode}_ps']:.1f} ps, clock path {params[f'clk_delay_{mode}_ps']:.1f} ps")

    sampler_params, sampler_figures = characterise_samplers(env, log)
    params.update(sampler_params)
    figures.update(sampler_figures)
    if tuple(modes) == tuple(mp.MODES):
        mp.check(params)
    return params, figures


def characterise_samplers(env, log=print):
    """Trim curve and seeded offsets of both samplers, as model parameters and printed figures."""
    params, figures = {}, {}

    # the trim curve on a sampler without mismatch, then each seeded sampler's own offset at code 0
    holder = cell_file(env["netlist"], "sa_sampler")
    seeded = [mismatch.instance_parameters(seed, holder) for seed in SAMPLER_SEEDS]
    codes = list(TRIM_CODES) + [0] * len(SAMPLER_SEEDS)
    thresholds = sampler_thresholds(env, codes, [""] * len(TRIM_CODES) + seeded)
    added = [-1e3 * v for v in thresholds]
    curve = mc.trim_curve(TRIM_CODES, added[:len(TRIM_CODES)])
    for sampler in (0, 1):
        offset = added[len(TRIM_CODES) + sampler]
        for word in range(64):
            params[f"sampler{sampler}_added_mv_{word}"] = float(offset + curve[word] - curve[0])
        figures[f"sampler{sampler}_offset_mv"] = offset
    figures["trim_plus_mv"] = float(curve[31] - curve[0])
    figures["trim_minus_mv"] = float(curve[32 + 31] - curve[0])
    log("samplers: " + ", ".join(f"{c:+d} adds {a:.1f} mV" for c, a in zip(TRIM_CODES, added))
        + f"; seeds {SAMPLER_SEEDS[0]} and {SAMPLER_SEEDS[1]} add {added[-2]:.1f} and {added[-1]:.1f} mV")
    return params, figures


def termination(env):
    """Differential resistance of rx_term, enabled, from two forced points."""
    vdd = env["vdd"]
    levels = [0.0, -FORCE_STEP, FORCE_STEP]
    lines = preamble("* model bench: termination", env)
    lines += [
        "Xterm inp inn vdd ct vdd 0 rx_term",
        f"Vtp inp 0 {pwl(held([vdd / 2 + v for v in levels], WINDOW))}",
        f"Vtn inn 0 {pwl(held([vdd / 2 - v for v in levels], WINDOW))}",
    ]
    vectors = ["v(inp)", "v(inn)", "i(vtp)"]
    wave = run(env, "termination", lines + control(env, "termination", len(levels) * WINDOW, 2e-12, vectors), vectors)

    def at(k, vector):
        return mc.settled_mean(wave["time"], wave[vector], k * WINDOW, (k + 1) * WINDOW)

    # the current out of the source into inp flows through both legs
    return mc.small_signal_ohm(at(1, "v(inp)") - at(1, "v(inn)"), at(1, "i(vtp)"),
                               at(2, "v(inp)") - at(2, "v(inn)"), at(2, "i(vtp)"))
