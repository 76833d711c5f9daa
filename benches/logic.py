#!/usr/bin/env python3
"""Logic bench on the real-number model (Verilator) and reset test (Icarus)."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic_log import LogError, case_failures, unknown_outputs  # noqa: E402

MODEL = ["model/model_params.sv", "model/lane_model.sv", "model/zcal_replica_model.sv"]
RTL = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))

# every divider start state meets lane 0 in one run and lane 1 in the next
CASES = [("long", []), ("short", []), ("rref_open", []), ("rref_short", []), ("offset", [])]
CASES += [("divider", [f"+divider={state}"]) for state in range(8)]


class BenchError(RuntimeError):
    pass


def run(command, log, check=True):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if check and result.returncode != 0:
        print(text[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.returncode, text


def build_verilator(folder):
    objects = folder / "verilator"
    # -j 2 caps the C++ build, and unoptimised C++ builds far faster than it runs slower here
    command = ["verilator", "--binary", "--timing", "-O1", "-j", "2", "-CFLAGS", "-O0",
               "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "tb_logic", "-Imodel", "-Mdir", str(objects)]
    command += MODEL + ["tb/logic/tb_logic.sv"] + RTL
    run(command, folder / "verilator_build.log")
    binary = objects / "Vtb_logic"
    if not binary.exists():
        raise BenchError("Verilator built no binary")
    return binary


def bench_cases(folder, binary):
    total = 0
    for number, (name, args) in enumerate(CASES):
        log = folder / f"case_{number:02d}_{name}.log"
        code, text = run([str(binary), f"+case={name}"] + args, log, check=False)
        try:
            case, count, failed = case_failures(text)
        except LogError as error:
            print(text[-3000:])
            raise BenchError(f"case {name} {' '.join(args)}: {error}") from error
        if code != 0:
            raise BenchError(f"case {name} exited with {code}, see {log}")
        if case != name:
            raise BenchError(f"asked for case {name}, the bench ran {case}")
        for line in text.splitlines():
            if line.endswith("after reset") or line.startswith(f"{name}: lane"):
                print(f"  {line}")
        for line in failed:
            print(f"  {line}")
        print(f"case {' '.join([name] + args)}: {count} failed checks")
        total += count
    return total


def reset_test(folder):
    image = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "tb/reset/tb_reset.sv"] + RTL, folder / "iverilog_build.log")
    code, text = run(["vvp", "-n", str(image)], folder / "reset.log", check=False)
    try:
        count = unknown_outputs(text)
    except LogError as error:
        print(text[-3000:])
        raise BenchError(f"reset test: {error}") from error
    if (code != 0) != (count != 0):
        raise BenchError(f"reset test exited with {code} and counted {count} unknown outputs")
    for line in text.splitlines():
        if line.startswith("unknown output "):
            print(f"  {line}")
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")

    binary = build_verilator(folder)
    failures = bench_cases(folder, binary)
    unknown = reset_test(folder)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
