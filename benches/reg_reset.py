#!/usr/bin/env python3
# =============================================================================
# reg_reset.py: reset of the synthesised register from unknown flops
# =============================================================================

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYNTHESIS = os.path.join("flow", "synth_netlist.sh")
TEST = os.path.join("tb", "reg_reset.sv")
NETLIST = "hauclamp_reg.v"
MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
FIGURES = ("unknown_before_reset", "unknown_outputs")
FIGURE = re.compile(r"^(\w+) = (.*)$")
UNKNOWN = re.compile(r"^unknown output \S+$")


class ResetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

def parse(text):
    """Unknown outputs after reset, unknown outputs before it, and the named ones."""
    values = {}
    named = []
    for raw in text.splitlines():
        line = raw.strip()
        if UNKNOWN.match(line):
            named.append(line)
            continue
        match = FIGURE.match(line)
        if not match and line.split(" ", 1)[0] in FIGURES:
            raise ResetError(f"unreadable line: {line}")
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise ResetError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise ResetError(f"{name} is not a count: {value}")
        values[name] = int(value)
    for name in FIGURES:
        if name not in values:
            raise ResetError(f"no line '{name} = N'")
    if values["unknown_before_reset"] == 0:
        raise ResetError("no output was unknown before reset, so the flops did not start unknown")
    if len(named) != values["unknown_outputs"]:
        raise ResetError(f"unknown_outputs = {values['unknown_outputs']}, but {len(named)} outputs named")
    return values["unknown_outputs"], values["unknown_before_reset"], named


def report(text):
    unknown, before, named = parse(text)
    return named + [f"reg_reset: {before} outputs unknown before reset", f"unknown_outputs = {unknown}"]


# -----------------------------------------------------------------------------
# Synthesis and simulation
# -----------------------------------------------------------------------------

def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ResetError(f"{command[0]}: {error}")
    with open(log_path, "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(work):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ResetError("PDK_ROOT is not set")
    models = [os.path.join(kit, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog", name) for name in MODELS]
    for path in models + [os.path.join(ROOT, SYNTHESIS), os.path.join(ROOT, TEST)]:
        if not os.path.isfile(path):
            raise ResetError(f"missing {path}")
    synthesis = os.path.join(work, "synth")
    os.makedirs(synthesis, exist_ok=True)
    netlist = os.path.join(synthesis, NETLIST)
    image = os.path.join(work, "reg_reset.vvp")
    for path in (netlist, image):
        if os.path.exists(path):
            os.remove(path)
    run(["bash", SYNTHESIS, synthesis], os.path.join(work, "reg_reset.synth.log"))
    if not os.path.isfile(netlist):
        raise ResetError(f"synthesis wrote no {netlist}")
    run(["iverilog", "-g2012", *DEFINES, "-o", image, *models, netlist, TEST],
        os.path.join(work, "reg_reset.compile.log"))
    return run(["vvp", "-n", image], os.path.join(work, "reg_reset.log"))


def main(arguments):
    parser = argparse.ArgumentParser(description="reset test of the register's gate netlist")
    parser.add_argument("--log", help="read this test log instead of synthesising and simulating")
    options = parser.parse_args(arguments)
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reg")
    try:
        if options.log:
            with open(options.log, encoding="utf-8") as handle:
                text = handle.read()
        else:
            text = simulate(os.path.abspath(work))
        lines = report(text)
    except (OSError, UnicodeDecodeError, ResetError) as error:
        print(f"reg_reset: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
