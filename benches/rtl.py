#!/usr/bin/env python3
"""Icarus bench of the sequencer RTL inside the real-number column model."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["benches/rtl_bench.sv", "model/gritta_column.sv", "rtl/sequencer.sv"]

# The ideal column, then block-like values that the bench reads as well
RUNS = [
    ("ideal", []),
    ("nonideal", ["+column_params=" + os.path.join(ROOT, "tests/cases/column_nonideal.params")]),
]

FIGURE = re.compile(r"^(failures|checks) = (\d+)$")


def stop(message):
    print(f"rtl: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as log:
        log.write(result.stdout)
    return result


def figures(text, name):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                stop(f"{name}: '{match.group(1)}' printed twice")
            found[match.group(1)] = int(match.group(2))
    for key in ("failures", "checks"):
        if key not in found:
            stop(f"{name}: no '{key} = N' line, the bench did not reach its end")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or os.getcwd())
    os.makedirs(folder, exist_ok=True)

    # COMPILE
    image = os.path.join(folder, "rtl_bench.vvp")
    compiled = run(["iverilog", "-g2012", "-o", image] + SOURCES, os.path.join(folder, "iverilog.log"))
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout)
        stop(f"iverilog failed with exit code {compiled.returncode}")

    # SIMULATE
    total = {"failures": 0, "checks": 0}
    for name, plusargs in RUNS:
        result = run(["vvp", "-n", image] + plusargs, os.path.join(folder, f"vvp_{name}.log"))
        for line in result.stdout.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}", file=sys.stderr)
        if result.returncode != 0:
            sys.stderr.write(result.stdout[-4000:])
            stop(f"{name}: vvp failed with exit code {result.returncode}")
        if "FATAL" in result.stdout:
            sys.stderr.write(result.stdout[-4000:])
            stop(f"{name}: the bench stopped on a fatal error")
        found = figures(result.stdout, name)
        print(f"{name}: failures {found['failures']}, checks {found['checks']}", file=sys.stderr)
        for key in total:
            total[key] += found[key]

    print(f"failures = {total['failures']}")
    print(f"checks = {total['checks']}")


if __name__ == "__main__":
    main()
