#!/usr/bin/env python3
# =============================================================================
# leak.py: leak code before break-in and the leak DAC's steps
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import comp_step  # noqa: E402
import measure  # noqa: E402
from comp_step import BenchError, Spice, figure  # noqa: E402

# DAC sweep: the pipette 100 mV above the bath, every code for 10 us in one
# transient, and iout averaged over the last 3 us of each
SWEEP_V = 0.1
FIRST = 20e-6
SLOT = 10e-6
WINDOW = 3e-6
SETTLED_LSB = 0.05


def bit_levels(bit):
    """PWL points of one leak bit while the codes count up."""
    points = [0.0, 0.0]
    level = 0.0
    for code in range(1, comp_step.LEAK_CODES):
        new = 3.3 * (code >> bit & 1)
        if new != level:
            time = FIRST + code * SLOT
            points += [time, level, time + 1e-7, new]
            level = new
    return points


def sweep(spice):
    """Subtracted current at every code, against code 0, and the pipette
    potential, from one transient."""
    vref = float(os.environ["SIGNOFF_VREF"])
    stop = FIRST + comp_step.LEAK_CODES * SLOT
    spice.command("alterparam leak_code = 0", "reset", f"alter vclamp dc = {vref - SWEEP_V:.6g}",
                  *(f"alter @vleak{bit}[pwl] = [ " + " ".join(f"{value:.7g}" for value in bit_levels(bit)) + " ]"
                    for bit in range(6)),
                  "destroy all", f"tran 0.1u {stop:.6g} 0 0.25u")
    rows = spice.record("leak_sweep", ["v(iout)", "v(pip)", "v(vref)", "v(xdut.o1)", "v(xdut.vc)"])
    time, iout, pip, bath = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    if time[-1] < stop * (1 - 1e-9) or np.max(np.abs(rows[:, 4] - rows[:, 5])) > comp_step.OFFSET_LIMIT_V:
        raise BenchError("leak sweep: the record is short or A1 left its input")
    levels, drift = code_levels(time, iout - bath, comp_step.LEAK_CODES)
    held, _ = code_levels(time, pip - bath, comp_step.LEAK_CODES)
    return -(levels - levels[0]), drift, held


def code_levels(time, value, codes):
    """Mean of a record over the last WINDOW of each code's slot, and its
    change from the first half of that window to the second."""
    levels, drift = [], []
    for code in range(codes):
        end = FIRST + (code + 1) * SLOT
        early = (time >= end - WINDOW) & (time < end - WINDOW / 2)
        late = (time >= end - WINDOW / 2) & (time <= end)
        if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 2:
            raise BenchError(f"leak sweep: too few samples at code {code}")
        levels.append(np.mean(value[early | late]))
        drift.append(np.mean(value[late]) - np.mean(value[early]))
    return np.array(levels), np.array(drift)


def run():
    with Spice("before", comp_step.before_break_in_deck()) as spice:

        # code for the seal, as a user sets it before break-in
        code, before, after = comp_step.leak_search(spice)
        gain = comp_step.transimpedance(spice)
        figure("leak_code", code)
        figure("transimpedance_mohm", gain / 1e6)
        figure("conductance_ns", 1e9 * before / gain)
        figure("residual_signed_ns", 1e9 * after / gain)
        figure("residual_ns", 1e9 * abs(after) / gain)

        subtracted, drift, pip = sweep(spice)
    np.savetxt(os.path.join(os.environ["SIGNOFF_DIR"], "leak_dac.dat"),
               np.column_stack([np.arange(comp_step.LEAK_CODES), subtracted / gain, pip]),
               header="code subtracted_a pip_v", comments="")

    step, dnl, inl = measure.dac_linearity(subtracted)
    unsettled = np.max(np.abs(drift)) / step
    figure("unsettled_lsb", unsettled)
    if unsettled > SETTLED_LSB:
        raise BenchError(f"leak sweep: iout still moves by {unsettled:.3g} steps within a code's window")
    volts = float(np.mean(pip))
    figure("step_ns", 1e9 * step / gain / volts)
    figure("full_scale_ns", 1e9 * subtracted[-1] / gain / volts)
    figure("dnl_min_lsb", np.min(dnl))
    figure("dnl_max_lsb", np.max(dnl))
    figure("inl_max_lsb", np.max(np.abs(inl)))


def main():
    try:
        run()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
