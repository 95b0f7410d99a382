#!/usr/bin/env python3
# =============================================================================
# reg_bench.py: Icarus run of the chained register bench
# =============================================================================

import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from icarus_run import ROOT, RunError, counts, main, run  # noqa: E402

BENCH = os.path.join("tb", "reg_bench.sv")
FIGURES = ("failures", "frames")
FAILURE = re.compile(r"^FAIL \S.*$")


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

def parse(text):
    """failures, frames and the FAIL lines of a bench log."""
    values, failing = counts(text, FIGURES, FAILURE)
    if len(failing) != values["failures"]:
        raise RunError(f"failures = {values['failures']}, but {len(failing)} FAIL lines")
    return values["failures"], values["frames"], failing


def report(text):
    failures, frames, failing = parse(text)
    return failing + [f"failures = {failures}", f"frames = {frames}"]


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(work):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise RunError("no RTL in rtl/")
    if not os.path.isfile(os.path.join(ROOT, BENCH)):
        raise RunError(f"missing {BENCH}")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "reg_bench.vvp")
    if os.path.exists(image):
        os.remove(image)
    run(["iverilog", "-g2012", "-o", image, *sources, BENCH], os.path.join(work, "reg_bench.compile.log"))
    return run(["vvp", "-n", image], os.path.join(work, "reg_bench.log"))


if __name__ == "__main__":
    sys.exit(main("reg_bench", "chained register bench in Icarus", simulate, report, "reg_bench", sys.argv[1:]))
