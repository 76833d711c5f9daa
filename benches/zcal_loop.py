#!/usr/bin/env python3
"""zcal_engine replayed against the transistor replica and zcal_comp, one corner a run."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import ngspice  # noqa: E402
import zcal_measure as zm  # noqa: E402

HARNESS = ["tb/zcal_loop/tb_zcal_loop.sv", "rtl/bit_sync.sv", "rtl/zcal_engine.sv"]
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CELLS = ("sst_slice", "zcal_comp")
REPLICA_PORTS = (" ".join(f"pu_en{k}" for k in range(7)) + " pu_half "
                 + " ".join(f"pd_en{k}" for k in range(7)) + " pd_half")
STATE_FIELDS = ("pu_code", "pu_half", "pd_code", "pd_half", "sel", "swap")

# engine timing in its own 2 ns steps: zcal_clk is high for two steps and low for two, eight strobes a step
CYCLE_PS = 2000
STROBES = 8
HIGH_PS = 2 * CYCLE_PS
STROBE_PS = 4 * CYCLE_PS
LEAD_PS = 1000
EDGE_PS = 20
# the engine takes the decision at the clock edge that ends the high phase
READ_PS = HIGH_PS - 100
# time step: breakpoints from just before each clock edge to SETTLE_PS after it, 10 ps apart
# and closer on a retry after "timestep too small"
BREAKS_PS = (10, 5, 2)
SETTLE_PS = 100
MAX_STEP_PS = 200
# the engine needs 40 steps; a few more show a search that does not end
MAX_STEPS = 48
TARGET_OHM = 200.0


class LoopError(RuntimeError):
    pass


# harness output

def parse_harness(text):
    """Strobe states, and the request or the result, from one harness run.

    Returns {"strobes": [state, ...], "request": (index, state) or None, "done": dict or None}.
    Exactly one of request and done is set; an error line, an unread ZLOOP line or neither fails.
    """
    strobes = []
    request = None
    done = None
    for line in text.splitlines():
        if not line.startswith("ZLOOP"):
            continue
        words = line.split()
        if len(words) < 2:
            raise LoopError(f"harness line not understood: {line}")
        kind, values = words[1], words[2:]
        if kind == "ERROR":
            raise LoopError(f"harness: {' '.join(values)}")
        try:
            numbers = [int(value) for value in values]
        except ValueError:
            raise LoopError(f"harness line not understood: {line}") from None
        if kind in ("STROBE", "REQUEST") and len(numbers) == 7:
            state = dict(zip(STATE_FIELDS, numbers[1:]))
            if kind == "STROBE":
                if numbers[0] != len(strobes):
                    raise LoopError(f"strobe {numbers[0]} out of order")
                strobes.append(state)
            else:
                request = (numbers[0], state)
        elif kind == "DONE" and len(numbers) == 7:
            done = dict(zip(("zpu_code", "zpd_code", "fail_pu", "fail_pd", "decisions", "known", "adapt"), numbers))
        else:
            raise LoopError(f"harness line not understood: {line}")
    if (request is None) == (done is None):
        raise LoopError("the harness gave neither one request nor one result")
    return {"strobes": strobes, "request": request, "done": done}


def check_replay(strobes, answered):
    """Every strobe that was answered must come back with the state that was simulated for it."""
    for index, state in enumerate(answered):
        if index >= len(strobes):
            raise LoopError(f"the replay stopped before strobe {index}, which has a decision")
        if strobes[index] != state:
            raise LoopError(f"strobe {index} asks for {strobes[index]}, its decision is for {state}")


def replay(ask, answer, max_steps=MAX_STEPS):
    """Run the loop: ask(decisions) runs the harness, answer(state) gives STROBES decisions.

    Returns the harness result, the decisions and the number of steps simulated.
    """
    decisions = []
    answered = []
    for step in range(max_steps + 1):
        result = ask(decisions)
        check_replay(result["strobes"], answered)
        if result["done"] is not None:
            if result["done"]["decisions"] != len(decisions):
                raise LoopError(f"the engine used {result['done']['decisions']} of {len(decisions)} decisions")
            return result["done"], decisions, step
        if step == max_steps:
            break
        index, state = result["request"]
        if index != len(decisions):
            raise LoopError(f"request for strobe {index} with {len(decisions)} decisions known")
        found = answer(state)
        if len(found) != STROBES or any(value not in (0, 1) for value in found):
            raise LoopError(f"a step gave {found}, not {STROBES} decisions")
        decisions += list(found)
        answered += [state] * STROBES
    raise LoopError(f"the engine was not done after {max_steps} steps")


def write_decisions(path, decisions):
    Path(path).write_text("".join(f"{int(value)}\n" for value in decisions))


# corner setup outside signoff

def corner_header(corner, folder):
    """Header of a locked corner, written as signoff writes its own, for runs outside it."""
    limits = tomllib.loads(LIMITS.read_text())
    table = {entry["name"]: entry for entry in limits.get("corner", [])}
    if corner not in table:
        raise LoopError(f"no corner {corner} in {LIMITS.name}")
    entry = table[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / \
        f"7nm_{entry['process'].upper()}.pm"
    if not models.exists():
        raise LoopError(f"missing model file {models}")
    lines = [f"* {corner}", f".include {models}", ".option seed=1", f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry["params"].items()]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header, float(entry["vdd"])


def environment(arguments):
    if os.environ.get("SIGNOFF_HEADER"):
        import driver
        return driver.environment()
    folder = Path(arguments.folder or ROOT / "build" / "zcal_loop" / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = corner_header(arguments.corner, folder)
    netlist = folder / "cells.spice"
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.exists():
            raise LoopError(f"missing {path}, run make netlists")
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts) + "\n")
    return {"header": str(header), "netlist": str(netlist), "folder": folder,
            "corner": arguments.corner, "vdd": vdd}


# transistor runs

def level(bit):
    return "{vdd}" if bit else "0"


def state_sources(state):
    lines = []
    for leg in ("pu", "pd"):
        for k in range(7):
            lines.append(f"v{leg}_en{k} {leg}_en{k} 0 {level(state[f'{leg}_code'] >> k & 1)}")
        lines.append(f"v{leg}_half {leg}_half 0 {level(state[f'{leg}_half'])}")
    lines.append(f"vsel zcal_sel 0 {level(state['sel'])}")
    lines.append(f"vswap zcal_swap 0 {level(state['swap'])}")
    return lines


def replica_lines(env, title):
    return [
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'zcal_replica.sp'}",
        "",
        "vsup vdd 0 {vdd}",
        "vss vss 0 0",
        f"Xrep {REPLICA_PORTS} zcal_sel zcal_swap zcal_clk zcal_out zcal_pad vdd vss zcal_replica",
        "* reference resistor at the bump, 1 %",
        "Cpad zcal_pad vss {150f*cscale}",
        "Rref zcal_pad rref_i {200*rref_scale}",
        "vrref rref_i 0 0",
        "Cl zcal_out vss {1f*cscale}",
    ]


def strobe_times_ps():
    """Rising edge of every strobe of a step."""
    return [LEAD_PS + k * STROBE_PS for k in range(STROBES)]


def clock_points(vdd, spacing=BREAKS_PS[0]):
    """zcal_clk at the source: 20 ps edges, with extra points on the same line around every edge.

    The points are breakpoints that hold the time step below SPACING while the comparator
    decides, which lets it grow to MAX_STEP_PS while nothing moves.
    """
    edges = []
    for rise in strobe_times_ps():
        edges += [(rise, 0.0, vdd), (rise + HIGH_PS, vdd, 0.0)]

    def level(t):
        value = 0.0
        for start, before, after in edges:
            if t >= start + EDGE_PS:
                value = after
            elif t > start:
                value = before + (after - before) * (t - start) / EDGE_PS
        return value

    times = {0}
    for start, _, _ in edges:
        times |= set(range(start - spacing, start + SETTLE_PS + 1, spacing)) | {start, start + EDGE_PS}
    return " ".join(f"{t}p {level(t):.6g}" for t in sorted(times))


def step_deck(env, state, name, latch, spacing=BREAKS_PS[0]):
    """One engine step: the replica at STATE and eight strobes of zcal_comp.

    LATCH is the comparator's output latch (node q) as the step before left it.
    """
    stop = strobe_times_ps()[-1] + HIGH_PS + 200
    vdd = env["vdd"]
    lines = replica_lines(env, f"* zcal loop, one engine step: {name}")
    lines += state_sources(state)
    lines += [
        "* zcal_clk from the logic through its driver's resistance",
        f"vck src_ck 0 pwl({clock_points(vdd, spacing)})",
        "Rck src_ck zcal_clk 200",
        "Cw_clk zcal_clk vss {0.2f*20*cscale*wire_scale}",
        "",
        "* The output latch starts where the last decision left it. Left free, the operating",
        "* point puts it at its metastable point, and the transient then stops with \"timestep",
        "* too small\" as soon as it leaves it.",
        f".ic v(xrep.xcomp.q)={vdd if latch else 0} v(xrep.xcomp.qb)={0 if latch else vdd}",
        "",
        "* The replica is settled from the operating point, which is where the engine's 32 ns",
        "* of settling leaves it.",
        ".options klu rshunt=1e12",
        ".control",
        f"tran 2p {stop}p 0 {MAX_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {env['folder']}/{name}.txt v(zcal_out) v(zcal_clk) v(zcal_pad) v(xrep.zcal_mid) "
        "v(xrep.zcal_ref) v(xrep.xcomp.q)",
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_decisions(env, name):
    wave = ngspice.read_wrdata(env["folder"] / f"{name}.txt", ["time", "v(zcal_out)", "v(zcal_clk)"])
    instants = [(t + READ_PS) * 1e-12 for t in strobe_times_ps()]
    clock = zm.decisions_at(wave["time"], wave["v(zcal_clk)"], instants, env["vdd"])
    if not all(clock):
        raise LoopError(f"{name}: zcal_clk is not high where a decision is read")
    return [int(value) for value in zm.decisions_at(wave["time"], wave["v(zcal_out)"], instants, env["vdd"])]


def resistance_deck(env, state):
    lines = replica_lines(env, "* zcal loop, replica resistance at the codes found")
    lines += state_sources(state)
    lines += [
        "vck zcal_clk 0 0",
        "",
        ".options klu rshunt=1e12",
        ".control",
        "op",
        "print v(zcal_pad) v(xrep.zcal_mid) i(vrref)",
        f"echo {ngspice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed_values(log, names):
    """Values that ngspice's print wrote as NAME = NUMBER; every name must be there once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if len(found) != 1:
            raise LoopError(f"{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise LoopError(f"{name} = {found[0]} is not a number") from None
    return values


def resistances(vdd, v_pad, v_mid, i_rref, rref_ohm):
    """Pull-up from the pad into Rref, and pull-down from its divider with pull-up bank B.

    Bank B holds the same code as bank A on the pad, so the pad's pull-up stands in for it.
    """
    pull_up = zm.pull_up_resistance(vdd, v_pad, i_rref)
    pull_down = zm.pull_down_resistance(vdd, v_mid, pull_up)
    return {
        "pu_ohm": pull_up,
        "pd_ohm": pull_down,
        "pu_error_pct": 100 * (pull_up / TARGET_OHM - 1),
        "pd_error_pct": 100 * (pull_down / TARGET_OHM - 1),
        "pu_match_error_pct": 100 * (pull_up / rref_ohm - 1),
        "pd_vs_pu_pct": 100 * (pull_down / pull_up - 1),
    }


def rref_scale(env):
    for line in Path(env["header"]).read_text().splitlines():
        match = re.match(r"\.param\s+rref_scale\s*=\s*(\S+)", line, re.I)
        if match:
            return float(match.group(1))
    raise LoopError("no rref_scale in the header")


# harness

def build_harness(folder):
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            raise LoopError(f"missing tool: {tool}")
    image = folder / "zcal_loop.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + HARNESS, cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not image.exists():
        raise LoopError(f"iverilog exited with {result.returncode}, see {folder / 'iverilog.log'}")
    return image


def harness_runner(folder, image, adapt=False):
    def ask(decisions):
        path = folder / "decisions.txt"
        write_decisions(path, decisions)
        command = ["vvp", "-n", str(image), f"+decisions={path}"] + (["+adapt"] if adapt else [])
        result = subprocess.run(command, cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "harness.log").write_text(result.stdout)
        if result.returncode != 0:
            raise LoopError(f"vvp exited with {result.returncode}")
        return parse_harness(result.stdout)
    return ask


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    parser.add_argument("--max-steps", type=int, default=MAX_STEPS)
    parser.add_argument("--adapt", action="store_true",
                        help="diagnostic only: feed the engine out ^ zcal_sel ^ zcal_swap, the comparator "
                        "polarity that the engine assumed before its fix, to show that the search then fails")
    arguments = parser.parse_args()

    env = environment(arguments)
    folder = env["folder"]
    image = build_harness(folder)
    trace = (folder / "steps.txt").open("w")
    steps = []
    latch = [0]

    def answer(state):
        name = f"step{len(steps):02d}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        for spacing in BREAKS_PS:
            try:
                ngspice.run(step_deck(env, state, name, latch[0], spacing), folder, name)
                break
            except ngspice.SimulationError as error:
                log = folder / f"{name}.log"
                stalled = log.exists() and "timestep too small" in log.read_text().lower()
                if not stalled or spacing == BREAKS_PS[-1]:
                    raise
                print(f"{name}: {error}, again with breakpoints every {BREAKS_PS[BREAKS_PS.index(spacing) + 1]} ps")
        found = step_decisions(env, name)
        # zcal_out follows q straight and qb swapped
        latch[0] = found[-1] ^ state["swap"]
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        steps.append(cpu)
        fields = " ".join(f"{key}={state[key]}" for key in STATE_FIELDS)
        print(f"{name}: {fields} decisions {''.join(map(str, found))} ({cpu:.1f} CPU s, {spacing} ps)", flush=True)
        trace.write(f"{name} {fields} {''.join(map(str, found))} {cpu:.2f} {spacing}\n")
        trace.flush()
        return found

    done, decisions, count = replay(harness_runner(folder, image, arguments.adapt), answer, arguments.max_steps)
    if done["adapt"] != int(arguments.adapt):
        raise LoopError("the harness ran with another mapping than the one asked for")
    trace.close()

    state = {"pu_code": done["zpu_code"], "pu_half": 0, "pd_code": done["zpd_code"], "pd_half": 0,
             "sel": 1, "swap": 0}
    log = ngspice.run(resistance_deck(env, state), folder, "resistance")
    values = printed_values(log, ["v(zcal_pad)", "v(xrep.zcal_mid)", "i(vrref)"])
    # i(vrref) is positive into the source, which is the current that the pad sinks into Rref
    figures = {"zpu_code": done["zpu_code"], "zpd_code": done["zpd_code"],
               "fail_pu": done["fail_pu"], "fail_pd": done["fail_pd"],
               "fail_bits": done["fail_pu"] + done["fail_pd"],
               "decisions": len(decisions), "steps": count, "adapt": int(arguments.adapt)}
    figures.update(resistances(env["vdd"], values["v(zcal_pad)"], values["v(xrep.zcal_mid)"],
                               values["i(vrref)"], TARGET_OHM * rref_scale(env)))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_steps_s"] = sum(steps)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, ngspice.SimulationError, zm.MeasureError) as error:
        print(f"zcal loop failed: {error}", file=sys.stderr)
        sys.exit(1)
