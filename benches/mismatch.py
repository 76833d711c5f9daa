#!/usr/bin/env python3
"""Offset of 48 sa_sampler instances with per-device threshold offsets, before and after the logic's offset search."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import mismatch, ngspice  # noqa: E402
import sampler as bench  # noqa: E402
import sampler_measure as measure  # noqa: E402

SEEDS = list(range(101, 149))
RAW_SPAN = 0.200
RAW_STEPS = 11
CODE_SPAN = 0.016
CODE_STEPS = 8
EXTRA_ROUNDS = 6

# Input-referred decision noise that the search bench adds to every decision.
# It is assumed, not taken from a noise run, and only splits the vote between
# the two codes next to the crossing.
NOISE_UV = 500
NOISE_SEED = 7

# Trim curve of the nominal sampler at tt, thresholds in volts against the
# signed trim. It only centres the searches and fills in the codes that were
# not measured, which lie away from the crossing and need no more than the
# right sign.
NOMINAL_END = 0.043
NOMINAL_SLOPE = NOMINAL_END / 31


def nominal(trim):
    return -NOMINAL_END * bench.SHAPE[abs(trim)] * (1 if trim >= 0 else -1)


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"mismatch bench: {missing} is not set; run it through signoff")


def code_of(trim):
    index = mismatch.code_index(trim)
    return index >> 5, index & 31


def measure_codes(paths, name, wanted, parameters, measured):
    """Thresholds at the signed trims in WANTED, a list of (sampler, trim), all in one run.

    Each search is centred on the sampler's measured trims, moved along the
    nominal curve. One that finds its threshold outside its window is run again
    over the full window.
    """
    cases = [code_of(trim) for _, trim in wanted]
    guesses = [mismatch.threshold_table(measured[sampler], nominal)[mismatch.code_index(trim)]
               for sampler, trim in wanted]
    pinned = []
    found = bench.search(paths, name, cases, guesses, CODE_SPAN, CODE_STEPS,
                         parameters=[parameters[sampler] for sampler, _ in wanted], pinned=pinned)
    if pinned:
        again = bench.search(paths, f"{name}_wide", [cases[k] for k in pinned], [0.0] * len(pinned), RAW_SPAN,
                             RAW_STEPS, parameters=[parameters[wanted[k][0]] for k in pinned])
        for k, value in zip(pinned, again):
            found[k] = float(value)
    return {key: value for key, value in zip(wanted, found)}


def run_search(folder, tables):
    """The logic's offset search against each sampler's threshold table, in Icarus."""
    lines = [f"{len(tables)} {NOISE_UV}"]
    for index, table in enumerate(tables):
        lines.append(f"{NOISE_SEED + index} " + " ".join(str(round(value * 1e6)) for value in table))
    (folder / "thresholds.txt").write_text("\n".join(lines) + "\n")
    simulation = folder / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(ROOT / "benches" / "mismatch_search.sv"),
                    str(ROOT / "rtl" / "ocal_search.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(simulation), f"+thresholds={folder / 'thresholds.txt'}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / "search.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise mismatch.MismatchError(f"the search bench exited with {result.returncode}")
    return mismatch.parse_search(result.stdout, len(tables))


def main():
    paths = environment()
    folder = paths[2]
    netlist = paths[1]
    parameters = [mismatch.instance_parameters(seed, netlist) for seed in SEEDS]
    count = len(SEEDS)

    raw = bench.search(paths, "raw", [(0, 0)] * count, [0.0] * count, RAW_SPAN, RAW_STEPS, parameters=parameters)
    sigma, worst = mismatch.spread(raw)
    print(f"samples = {count}")
    print(f"raw_sigma_mv = {sigma * 1e3:.2f}")
    print(f"offset_before_trim_mv = {worst * 1e3:.2f}", flush=True)

    # trims around each sampler's crossing, until two adjacent ones bracket it
    measured = [{0: offset} for offset in raw]
    for round_ in range(EXTRA_ROUNDS + 1):
        wanted = []
        for sampler, known in enumerate(measured):
            if len(known) == 1:
                bracket = mismatch.crossing(mismatch.threshold_table(known, nominal)) or ()
                wanted += [(sampler, trim) for trim in bracket if trim not in known]
            else:
                wanted += [(sampler, trim) for trim in mismatch.next_trims(known, NOMINAL_SLOPE)]
        if not wanted:
            break
        if round_ == EXTRA_ROUNDS:
            raise measure.MeasureError("the trims around a crossing were not found in time")
        for (sampler, trim), value in measure_codes(paths, f"codes{round_}", wanted, parameters, measured).items():
            measured[sampler][trim] = value

    tables = [mismatch.threshold_table(known, nominal) for known in measured]
    results = run_search(folder, tables)

    # every chosen trim is measured; a failed search leaves the trim at 0
    missing = [(sampler, mismatch.signed_code(code)) for sampler, (code, _) in enumerate(results)
               if mismatch.signed_code(code) not in measured[sampler]]
    if missing:
        for (sampler, trim), value in measure_codes(paths, "chosen", missing, parameters, measured).items():
            measured[sampler][trim] = value
    after = []
    with open(folder / "offsets.csv", "w") as table:
        table.write("seed,raw_mv,trim,fail,after_mv\n")
        for sampler, (code, failed) in enumerate(results):
            trim = mismatch.signed_code(code)
            value = measured[sampler][trim]
            after.append(value)
            table.write(f"{SEEDS[sampler]},{raw[sampler] * 1e3:.3f},{trim},{int(failed)},{value * 1e3:.3f}\n")
    print(f"failed_searches = {sum(1 for _, failed in results if failed)}")
    print(f"offset_after_trim_mv = {mismatch.spread(after)[1] * 1e3:.2f}")
    print(f"cpu_s = {bench.child_cpu():.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, mismatch.MismatchError, ngspice.SimulationError,
            subprocess.CalledProcessError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
