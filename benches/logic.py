#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Controller testbench and reset test in Icarus
# ----------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIME_LIMIT = 300

# ----------------------------------------------------------------------------
# Benches and the figure each prints
# ----------------------------------------------------------------------------
BENCHES = [
    ("lact_ctrl_tb",       "failures"),
    ("lact_ctrl_reset_tb", "reset_unknowns"),
]


class BenchError(Exception):
    pass


def call(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIME_LIMIT} s, see {log}")
    except OSError as error:
        raise BenchError(f"{command[0]} cannot run: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(top, figure, rtl, build):
    source = ROOT / "tests" / "logic" / f"{top}.sv"
    image = build / f"{top}.vvp"
    call(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, str(rtl), str(source)],
         build / f"{top}.compile.log")
    output = call(["vvp", "-n", str(image)], build / f"{top}.log")

    found = re.findall(rf"^{figure} = (\d+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{top} printed no single '{figure} = N' line, see {build / (top + '.log')}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Controller testbench and reset test in Icarus")
    parser.add_argument("--rtl", default="rtl/lact_ctrl.sv", help="controller source")
    parser.add_argument("--build", default="build/logic", help="output folder")
    options = parser.parse_args()

    rtl = (ROOT / options.rtl).resolve()
    build = (ROOT / options.build).resolve()
    build.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        if not rtl.is_file():
            raise BenchError(f"no controller source at {rtl}")
        for top, figure in BENCHES:
            figures.append((figure, run_bench(top, figure, rtl, build)))
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
