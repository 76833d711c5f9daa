#!/usr/bin/env python3
"""Model bench: characterise the blocks, run the logic on the real-number model, measure the driver at its codes."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import mismatch, ngspice  # noqa: E402
from measure import model_char as mc  # noqa: E402
from budget import statistical  # noqa: E402
import model_char as characterisation  # noqa: E402
import model_params as mp  # noqa: E402

MODEL_SOURCES = ["model/model_params.sv", "model/lane_model.sv", "model/zcal_replica_model.sv",
                 "model/model_bench.sv"]
LOGIC_SOURCES = ["rtl/bit_sync.sv", "rtl/word_adder.sv", "rtl/ocal_search.sv", "rtl/zcal_engine.sv",
                 "rtl/lane_ctrl.sv"]
BITS = 100_000
RREF_OHM = 200.0
PRE, POST = 4, 40
# the statistical eye sums as many post-cursors as the model
STAT_POST = 48

# Random jitter of the data edge and of the clock edge, each this many ps rms. The transistor
# runs are noiseless, so it is stated here.
RJ_PS = 0.5


class BenchError(RuntimeError):
    pass


def prbs7():
    state = 0x7F
    bits = []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


# the model's own eye at the sampler input

def effective_pulse(params, mode, code_pu, code_pd, deemph):
    """Pulse response of the data driver at these codes, de-emphasis folded in, on the stored grid."""
    pulse = np.array([params[f"pulse_{mode}_{k}"] for k in range(mp.PULSE_COUNT)])
    units = characterisation.DEEMPH_UNITS + 0.5 * (code_pu + code_pd)

    def ohm(leg, code):
        return 1e3 / (params[f"drv_g0_{leg}_ms"] + params[f"drv_gunit_{leg}_ms"] * (characterisation.DEEMPH_UNITS + code))

    z = 0.5 * (ohm("pu", code_pu) + ohm("pd", code_pd))
    z_char = 0.5 * (ohm("pu", params["char_code_pu"]) + ohm("pd", params["char_code_pd"]))
    load = 0.5 * params["term_ohm"] if mode == "long" else params["line_ohm"]
    scale = (load + z_char) / (load + z)
    share = (deemph & 15) / units
    delayed = np.concatenate([np.zeros(16), pulse[:-16]])
    return scale * ((1 - share) * pulse - share * delayed)


def edge_jumps(params, bits):
    """Change of level times the shift of the edge into each bit, in s, from the characterised edge timing."""
    bits = np.asarray(bits).astype(int)
    shifts = mc.edge_shifts(bits, {name: 1e-12 * params[name] for name in mc.EDGE_NAMES})
    return np.diff(bits, prepend=bits[0]) * shifts


def largest_edge_shift(params):
    """Largest shift in s that the edge timing gives any history."""
    rise_or_fall = max(abs(params["edge_rise_ps"]), abs(params["edge_fall_ps"]))
    return 1e-12 * (rise_or_fall + sum(abs(params[f"edge_same{j}_ps"]) for j in mc.EDGE_MEMORY))


def deterministic_eyes(params, mode, code_pu, code_pd, deemph):
    """Eye height (mVppd) and width (UI) at the sampler input: PRBS7 without crosstalk, worst case with it.

    Both take the transmit edges' shifts against their history. The worst case takes the largest
    shift on every edge, with the sign that closes the eye.
    """
    pulse = effective_pulse(params, mode, code_pu, code_pd, deemph)
    step = params["pulse_step_ps"]
    slope = mc.step_slope(pulse, step * 1e-12, mp.UI_PS * 1e-12)
    crosstalk = [np.array([params[f"{kind}_{mode}_{k}"] for k in range(mp.PULSE_COUNT)])
                 for kind in ("xtalk1", "xtalk2")]
    instant = params[f"clock_cross_{mode}_ps"] + params[f"clk_delay_{mode}_ps"]
    phases = np.arange(-mp.UI_PS, mp.UI_PS + 0.5, 1.0)
    pattern = prbs7()
    # jumps of the repeating pattern, with the history taken from the period before
    jumps = edge_jumps(params, np.tile(pattern, 2))[pattern.size:]
    widest = largest_edge_shift(params)
    heights = {"prbs7": [], "worst": []}
    for phase in phases:
        taps = mc.taps_at(pulse, step, instant + phase, mp.UI_PS, PRE, POST)
        slopes = mc.taps_at(slope, step, instant + phase, mp.UI_PS, PRE, POST)
        heights["prbs7"].append(mc.pattern_eye_height(taps, PRE, pattern, slopes, jumps))
        spill = sum(np.abs(mc.taps_at(x, step, instant + phase, mp.UI_PS, PRE, POST)).sum() for x in crosstalk)
        heights["worst"].append(mc.worst_eye_height(taps, PRE) - spill - widest * np.abs(slopes).sum())
    out = {}
    for name, values in heights.items():
        values = np.array(values)
        centre = int(np.argmin(np.abs(phases)))
        out[f"eye_{name}_mvppd"] = 1e3 * float(values[centre])
        out[f"eye_{name}_ui"] = mc.eye_width(values, phases) / mp.UI_PS
    return out


def best_trim(params, sampler):
    """Trim word that leaves the sampler the smallest offset."""
    return min(range(64), key=lambda word: abs(params[f"sampler{sampler}_added_mv_{word}"]))


def residual_offsets_mv(params, trims=None):
    """Offset that each sampler adds to its input at its trim word, the best words where TRIMS is None."""
    trims = trims if trims is not None else [best_trim(params, sampler) for sampler in (0, 1)]
    if len(trims) != 2 or not all(0 <= int(word) < 64 for word in trims):
        raise ValueError(f"two 6-bit trim words are needed, got {trims}")
    return [params[f"sampler{sampler}_added_mv_{int(word)}"] for sampler, word in enumerate(trims)]


def edge_jitter(params):
    """Shifts (ps) of the data edge over every five-bit history, with their probabilities."""
    return statistical.edge_shift_distribution([params[name] for name in mc.EDGE_NAMES], mc.EDGE_MEMORY,
                                               mc.edge_terms)


def statistical_eye(params, mode, code_pu, code_pd, deemph, trims=None, rj_ps=RJ_PS):
    """Bathtubs of both samplers at the model's sampling instant, phases in ps.

    The data pulse and both aggressors give the amplitude distribution, the edge timing the
    deterministic jitter, RJ_PS on the data and on the clock edge the random jitter, and each
    sampler its residual offset and the stated decision noise.
    """
    pulse = effective_pulse(params, mode, code_pu, code_pd, deemph)
    crosstalk = [np.array([params[f"{kind}_{mode}_{k}"] for k in range(mp.PULSE_COUNT)])
                 for kind in ("xtalk1", "xtalk2")]
    instant = params[f"clock_cross_{mode}_ps"] + params[f"clk_delay_{mode}_ps"]
    offsets = [1e-3 * value for value in residual_offsets_mv(params, trims)]
    shifts, weights = edge_jitter(params)
    return statistical.sampler_bathtubs(pulse, crosstalk, params["pulse_step_ps"], instant, mp.UI_PS, PRE,
                                        STAT_POST, offsets, 1e-3 * params["sampler_noise_mv"], shifts, weights,
                                        np.hypot(rj_ps, rj_ps))


def model_eye(params, mode, code_pu, code_pd, deemph, trims=None):
    """The deterministic eyes and the statistical eye's timing margins at BER 1e-12 and 1e-15 (UI)."""
    out = deterministic_eyes(params, mode, code_pu, code_pd, deemph)
    phases, curves = statistical_eye(params, mode, code_pu, code_pd, deemph, trims)
    out["ber_margin_ui"] = sum(statistical.opening(phases, curves, "total", 1e-12)) / mp.UI_PS
    out["ber_margin_1e15_ui"] = sum(statistical.opening(phases, curves, "total", 1e-15)) / mp.UI_PS
    return out


def stimulus_waveform(params, mode, code_pu, code_pd, deemph, time, data, aggressors):
    """Differential sampler input for DATA and the two AGGRESSORS, each a pair (bits, first launch in s).

    Bit k of a stream is launched at first + k UI, and every bit adds its level (plus or minus a
    half) times the characterised response, so the waveform carries exactly those bits.
    """
    time = np.asarray(time, dtype=float)
    if len(aggressors) != 2:
        raise ValueError(f"expected two aggressor streams, got {len(aggressors)}")
    responses = [effective_pulse(params, mode, code_pu, code_pd, deemph)]
    responses += [np.array([params[f"{kind}_{mode}_{k}"] for k in range(mp.PULSE_COUNT)])
                  for kind in ("xtalk1", "xtalk2")]
    step = params["pulse_step_ps"] * 1e-12
    ui = mp.UI_PS * 1e-12
    slope = mc.step_slope(responses[0], step, ui)
    wave = np.zeros_like(time)
    for index, (response, (bits, first)) in enumerate(zip(responses, [data] + list(aggressors))):
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
            raise ValueError("stimulus: every stream must be a non-empty run of 0 and 1")
        # only the data driver's edges move with their history; the aggressors are ideal sources
        jumps = edge_jumps(params, bits) if index == 0 else np.zeros(bits.size)
        grid = np.arange(response.size) * step
        for k, bit in enumerate(bits):
            start = first + k * ui
            near = (time >= start) & (time <= start + grid[-1])
            if near.any():
                wave[near] += (bit - 0.5) * np.interp(time[near] - start, grid, response)
                if jumps[k]:
                    wave[near] -= jumps[k] * np.interp(time[near] - start, grid, slope)
    return wave


# logic on the model in Verilator

def build(folder, log):
    missing = [path for path in LOGIC_SOURCES + MODEL_SOURCES if not (ROOT / path).exists()]
    if missing:
        raise BenchError(f"cannot build the model bench: {', '.join(missing)} missing")
    build_dir = folder / "verilator"
    if build_dir.exists():
        shutil.rmtree(build_dir)
    sources = [str(ROOT / path) for path in LOGIC_SOURCES + MODEL_SOURCES]
    command = ["verilator", "--binary", "--timing", "-O1", "-j", "2", "-CFLAGS", "-O0", "--timescale", "1ps/1fs",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{ROOT / 'model'}", f"-I{ROOT / 'rtl'}",
               "--top-module", "model_bench", "--Mdir", str(build_dir), "-o", "model_bench"] + sources
    before = os.times()
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "verilator.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError(f"Verilator build failed:\n{tail}")
    after = os.times()
    log(f"verilator build: {after.children_user + after.children_system - before.children_user - before.children_system:.1f} CPU s")
    return build_dir / "model_bench"


RESULT = re.compile(r"^MODEL_RESULT (\w+) (-?[0-9.eE+]+)$")


def simulate(binary, folder, params_path, log, extra=()):
    command = [str(binary), f"+model_params={params_path}", f"+bits={BITS}", f"+rref_ohm={RREF_OHM}",
               f"+trace={folder / 'trace.txt'}"] + list(extra)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model_run.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError(f"the model run failed (exit {result.returncode}):\n{tail}")
    if "MODEL_RUN_COMPLETE" not in result.stdout:
        raise BenchError("the model run stopped before its end marker")
    return parse_results(result.stdout)


def parse_results(text):
    """{name: value} of the MODEL_RESULT lines in TEXT. A name printed twice is an error."""
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            if match.group(1) in values:
                raise BenchError(f"the model run printed {match.group(1)} twice")
            values[match.group(1)] = float(match.group(2))
    return values


# what the run prints for each mode it trains from reset
REQUIRED = {
    "long": ["cal_done_us", "errors_long", "bits_long", "code_pu", "code_pd", "trim0", "trim1", "deemph_long",
             "zcal_fail_long", "ocal_fail_long"],
    "short": ["cal_done_short_us", "errors_short", "bits_short", "code_pu_short", "code_pd_short", "trim0_short",
              "trim1_short", "deemph_short", "zcal_fail_short", "ocal_fail_short"],
}
SWITCH = ["errors_switch", "bits_switch"]

# printed in place of the calibration time when a calibration ended in its fail bit
CAL_FAILED_US = 60.0


def settings(values, mode):
    """Codes, trim words and de-emphasis that the logic found in MODE, from the run's VALUES."""
    suffix = "_short" if mode == "short" else ""

    def register(name):
        if name not in values:
            raise BenchError(f"the model run printed no {name}")
        value = values[name]
        if value != int(value) or value < 0:
            raise BenchError(f"{name} {value:g} is not a register value")
        return int(value)

    return ((register("code_pu" + suffix), register("code_pd" + suffix)),
            (register("trim0" + suffix), register("trim1" + suffix)),
            register("deemph_short" if mode == "short" else "deemph_long"))


def run_model(env=None, log=print, only=None):
    """Characterise at the corner, run the logic on the model and return what it found.

    ONLY, "long" or "short", characterises that channel mode alone, takes the other mode's
    values from the model's built-in typical set and trains that mode from reset and nothing
    else. Returns a dict with 'params' (the parameter file), 'mode', 'codes' (pu, pd), 'trims'
    (two 6-bit words) and 'deemph' of that mode (long mode in a whole run), 'eye' (the model's
    eye in that mode at those settings) and 'figures'.
    """
    if only not in (None, *mp.MODES):
        raise BenchError(f"no channel mode {only}")
    env = env or characterisation.environment()
    folder = env["folder"]
    modes = (only,) if only else mp.MODES
    begun = os.times()
    started = begun.user + begun.system + begun.children_user + begun.children_system
    params, figures = characterisation.characterise(env, log, modes)
    children = os.times()
    figures["char_cpu_s"] = children.children_user + children.children_system - begun.children_user - begun.children_system
    if only:
        params = mp.filled(params, mp.read_typical())
        other = [mode for mode in mp.MODES if mode != only][0]
        log(f"{other} mode's pulse, crosstalk and clock values are the model's typical ones, "
            f"and the logic trains {only} mode alone")
    params_path = folder / "model.params"
    mp.write(params, params_path)

    binary = build(folder, log)
    values = simulate(binary, folder, params_path, log, [f"+only={only}"] if only else [])
    wanted = [name for mode in modes for name in REQUIRED[mode]] + ["assertions"] + ([] if only else SWITCH)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"the model run printed no {', '.join(missing)}")
    mode = only or "long"
    codes, trims, deemph = settings(values, mode)

    # A calibration that fails loads default codes and still finishes, so it counts as never done.
    flags = [f"{kind}_fail_{one}" for one in modes for kind in ("zcal", "ocal")]
    failed = [name for name in flags if values[name]]
    if failed:
        log(f"calibration failed ({', '.join(failed)}): cal_done_us is given as {CAL_FAILED_US}")
    times = [values["cal_done_short_us" if one == "short" else "cal_done_us"] for one in modes]
    figures["cal_done_us"] = CAL_FAILED_US if failed else max(times)
    for one in modes:
        figures[f"errors_{one}"] = values[f"errors_{one}"]
    if not only:
        figures["errors_switch"] = values["errors_switch"]
    figures["bits"] = min(values[name] for name in ["bits_long", "bits_short", "bits_switch"] if name in wanted)
    figures["model_assertions"] = values["assertions"]
    for name in flags:
        figures[name] = values[name]
    figures["code_pu"], figures["code_pd"] = codes
    figures["trim0"] = mp.sign_magnitude(trims[0])
    figures["trim1"] = mp.sign_magnitude(trims[1])

    impedances, _ = characterisation.driver_impedance(env, [codes], "driver_found", capacitance=False)
    figures["zdrv_pu_ohm"], figures["zdrv_pd_ohm"] = impedances[0]

    eye = model_eye(params, mode, codes[0], codes[1], deemph, trims)
    figures.update(eye)
    finished = os.times()
    figures["model_cpu_s"] = (finished.user + finished.system + finished.children_user + finished.children_system
                              - started)
    return {"params": params_path, "mode": mode, "codes": codes, "trims": trims, "deemph": deemph,
            "eye": eye, "figures": figures}


def lane_inputs(folder, log=print, mode="long"):
    """The model bench's run for one channel MODE, repeated by the lane bench in its own FOLDER.

    Only MODE is characterised and trained. Returns the mode, pu_code and pd_code (7-bit),
    trim0 and trim1 (6-bit words, sign in bit 5), seeds (the mismatch seeds of samplers 0 and
    1), deemph and the model's PRBS7 eye at the sampler input in that mode (eye_height_mv,
    eye_width_ui), with every figure under 'figures'.
    """
    result = run_model(characterisation.environment(folder), log, only=mode)
    return {
        "mode": mode,
        "pu_code": result["codes"][0],
        "pd_code": result["codes"][1],
        "trim0": result["trims"][0],
        "trim1": result["trims"][1],
        "seeds": characterisation.SAMPLER_SEEDS,
        "deemph": result["deemph"],
        "eye_height_mv": result["eye"]["eye_prbs7_mvppd"],
        "eye_width_ui": result["eye"]["eye_prbs7_ui"],
        "figures": result["figures"],
    }


def run_trim(env=None, log=print):
    """Both samplers characterised at the corner, and the logic's long-mode training on the model.

    Every other block takes the model's typical values, so this is the shortest run in which
    the logic trims the samplers that the transistors give.
    """
    env = env or characterisation.environment()
    folder = env["folder"]
    begun = os.times()
    params, figures = characterisation.characterise_samplers(env, log)
    params = mp.filled(dict(params, vdd_v=env["vdd"]), mp.read_typical())
    log("every value but the samplers' is the model's typical one")
    params_path = folder / "model.params"
    mp.write(params, params_path)

    binary = build(folder, log)
    values = simulate(binary, folder, params_path, log, ["+only=long"])
    missing = [name for name in REQUIRED["long"] + ["assertions"] if name not in values]
    if missing:
        raise BenchError(f"the model run printed no {', '.join(missing)}")
    _, trims, _ = settings(values, "long")
    failed = [name for name in ("zcal_fail_long", "ocal_fail_long") if values[name]]
    if failed:
        log(f"calibration failed ({', '.join(failed)}): cal_done_us is given as {CAL_FAILED_US}")
    figures["cal_done_us"] = CAL_FAILED_US if failed else values["cal_done_us"]
    figures["ocal_fail"] = values["ocal_fail_long"]
    figures["trim0"] = mp.sign_magnitude(trims[0])
    figures["trim1"] = mp.sign_magnitude(trims[1])
    left = residual_offsets_mv(params, trims)
    figures["offset_left0_mv"], figures["offset_left1_mv"] = left
    figures["offset_left_mv"] = max(abs(value) for value in left)
    finished = os.times()
    figures["trim_cpu_s"] = (finished.user + finished.system + finished.children_user + finished.children_system
                             - begun.user - begun.system - begun.children_user - begun.children_system)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typical", metavar="PARAMS", help="write model/typical_params.svh from a parameter file")
    parser.add_argument("--trim-only", action="store_true",
                        help="characterise only the samplers and train long mode on the model")
    args = parser.parse_args(argv)
    if args.typical:
        params = mp.read(args.typical)
        mp.write_typical(params, ROOT / "model" / "typical_params.svh", Path(args.typical).name)
        return 0

    try:
        figures = run_trim() if args.trim_only else run_model()["figures"]
    except (ngspice.SimulationError, mc.MeasureError, ValueError, characterisation.CharacterisationError,
            mismatch.MismatchError, BenchError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
