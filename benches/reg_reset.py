#!/usr/bin/env python3
# =============================================================================
# reg_reset.py: reset of the synthesised register from unknown flops
# =============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from icarus_run import ROOT, RunError, counts, main, run  # noqa: E402

SYNTHESIS = os.path.join("flow", "synth_netlist.sh")
TEST = os.path.join("tb", "reg_reset.sv")
NETLIST = "hauclamp_reg.v"
MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
FIGURES = ("unknown_before_reset", "unknown_outputs")
UNKNOWN = re.compile(r"^unknown output \S+$")


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

def parse(text):
    """Unknown outputs after reset, unknown outputs before it, and the named ones."""
    values, named = counts(text, FIGURES, UNKNOWN)
    if values["unknown_before_reset"] == 0:
        raise RunError("no output was unknown before reset, so the flops did not start unknown")
    if len(named) != values["unknown_outputs"]:
        raise RunError(f"unknown_outputs = {values['unknown_outputs']}, but {len(named)} outputs named")
    return values["unknown_outputs"], values["unknown_before_reset"], named


def report(text):
    unknown, before, named = parse(text)
    return named + [f"reg_reset: {before} outputs unknown before reset", f"unknown_outputs = {unknown}"]


# -----------------------------------------------------------------------------
# Synthesis and simulation
# -----------------------------------------------------------------------------

def simulate(work):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RunError("PDK_ROOT is not set")
    models = [os.path.join(kit, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog", name) for name in MODELS]
    for path in models + [os.path.join(ROOT, SYNTHESIS), os.path.join(ROOT, TEST)]:
        if not os.path.isfile(path):
            raise RunError(f"missing {path}")
    synthesis = os.path.join(work, "synth")
    os.makedirs(synthesis, exist_ok=True)
    netlist = os.path.join(synthesis, NETLIST)
    image = os.path.join(work, "reg_reset.vvp")
    for path in (netlist, image):
        if os.path.exists(path):
            os.remove(path)
    run(["bash", SYNTHESIS, synthesis], os.path.join(work, "reg_reset.synth.log"))
    if not os.path.isfile(netlist):
        raise RunError(f"synthesis wrote no {netlist}")
    run(["iverilog", "-g2012", *DEFINES, "-o", image, *models, netlist, TEST],
        os.path.join(work, "reg_reset.compile.log"))
    return run(["vvp", "-n", image], os.path.join(work, "reg_reset.log"))


if __name__ == "__main__":
    sys.exit(main("reg_reset", "reset test of the register's gate netlist", simulate, report, "reg",
                  sys.argv[1:]))
