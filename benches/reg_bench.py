#!/usr/bin/env python3
# =============================================================================
# reg_bench.py: Icarus run of the chained register bench
# =============================================================================

import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join("tb", "reg_bench.sv")
FIGURES = ("failures", "frames")
FIGURE = re.compile(r"^(\w+) = (.*)$")
FAILURE = re.compile(r"^FAIL \S.*$")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

def parse(text):
    """failures, frames and the FAIL lines of a bench log."""
    values = {}
    failing = []
    for raw in text.splitlines():
        line = raw.strip()
        if FAILURE.match(line):
            failing.append(line)
            continue
        match = FIGURE.match(line)
        if not match and line.split(" ", 1)[0] in FIGURES:
            raise BenchError(f"unreadable line: {line}")
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is not a count: {value}")
        values[name] = int(value)
    for name in FIGURES:
        if name not in values:
            raise BenchError(f"no line '{name} = N'")
    if len(failing) != values["failures"]:
        raise BenchError(f"failures = {values['failures']}, but {len(failing)} FAIL lines")
    return values["failures"], values["frames"], failing


def report(text):
    failures, frames, failing = parse(text)
    return failing + [f"failures = {failures}", f"frames = {frames}"]


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    with open(log_path, "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(work):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise BenchError("no RTL in rtl/")
    if not os.path.isfile(os.path.join(ROOT, BENCH)):
        raise BenchError(f"missing {BENCH}")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "reg_bench.vvp")
    if os.path.exists(image):
        os.remove(image)
    run(["iverilog", "-g2012", "-o", image, *sources, BENCH], os.path.join(work, "reg_bench.compile.log"))
    return run(["vvp", "-n", image], os.path.join(work, "reg_bench.log"))


def main(arguments):
    parser = argparse.ArgumentParser(description="chained register bench in Icarus")
    parser.add_argument("--log", help="read this bench log instead of simulating")
    options = parser.parse_args(arguments)
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reg_bench")
    try:
        if options.log:
            with open(options.log, encoding="utf-8") as handle:
                text = handle.read()
        else:
            text = simulate(work)
        lines = report(text)
    except (OSError, UnicodeDecodeError, BenchError) as error:
        print(f"reg_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
