#!/usr/bin/env python3
"""Logic testbench and reset test"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "rtl" / "sar_logic.sv"
MODEL = ROOT / "rtl" / "sar_adc_model.sv"
TESTS = ROOT / "tests" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "logic_model.par"
SEED = 1

BENCHES = [
    {
        "name": "logic_bench",
        "sources": [LOGIC, MODEL, TESTS / "logic_bench.sv"],
        "options": [f"+parameters={PARAMETERS}", f"+seed={SEED}"],
        "figure": "failures",
    },
    {
        "name": "logic_reset",
        "sources": [LOGIC, TESTS / "logic_reset.sv"],
        "options": [],
        "figure": "unknown_outputs",
    },
]


class BenchError(Exception):
    """A compile, a run or a figure that failed."""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log, what):
    print(f"logic: {what}", flush=True)
    start = cpu_seconds()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{what} ended with status {result.returncode}, see {folder / log}: " + " | ".join(tail))
    return result.stdout, cpu_seconds() - start


def bench(folder, setting):
    name = setting["name"]
    program = f"{name}.vvp"
    _, compile_time = run(["iverilog", "-g2012", "-o", program, *map(str, setting["sources"])],
                          folder, f"{name}_compile.log", f"compiling {name}")
    output, run_time = run(["vvp", "-n", program, *setting["options"]],
                           folder, f"{name}.log", f"running {name}")

    # echo the bench's own lines
    for line in output.splitlines():
        if line.startswith(f"{name}:"):
            print(line, flush=True)

    # read the figure
    # The figure must be printed exactly once, as the bench's last act.
    pattern = re.compile(rf"^{setting['figure']} = (\d+)$")
    values = [int(found.group(1)) for line in output.splitlines() if (found := pattern.match(line))]
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} lines of {setting['figure']}, see {folder / name}.log")
    print(f"logic: {name} took {compile_time:.2f} s of CPU to compile and {run_time:.2f} s to run", flush=True)
    return values[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {setting["figure"]: bench(folder, setting) for setting in BENCHES}
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
