hauclamp
========

hauclamp is one whole-cell patch-clamp headstage channel for SKY130, built as
hard IP for a planar-electrode screening chip with several hundred channels.
A transimpedance headstage holds the pipette at the command and returns its
current through a 5 MOhm or 500 kOhm feedback resistor. A difference amplifier
gives the current output. Series-resistance compensation adds a DAC-set
fraction of that output to the command through a trimmed single-pole lag. A
second DAC subtracts a set leak conductance from the current output, and a
switched capacitor array injects the electrode's charging current into the
pipette (C-fast). The channel uses only 5 V MOS devices, the kit's poly
resistors and MIM capacitors, on a 3.0 to 3.6 V supply over 0 to 70 C.

What is not built or not met yet is listed in `signoff/pending`, which CI
prints. The control register's logic stands alone: the level shifters, the
power-up hold and the register on the running channel come next, and the
channel is driven from its static code pins until then. comp_80_tau, the
compensated step at 80% with C-fast, misses its 40 us at every corner by up
to 3.7 us (43.7 us at slow), comp_on_kick, the membrane's kick when the
compensation is switched on, reads 5.8 to 6.6 mV against 1 mV, and
offset_modes meets its 3 mV but not the 2.0 mV that would leave a third in
hand.

1. Block diagram
----------------

The compensation loop closes through A2, A4 and A3 back to A1's
non-inverting input.

```
 vclamp --[R3a 400k]--+--[R3f 400k || Clag(lag[5:0], cfast_on)]--+
                      |                                           |
 frac --[R3b 250k]-[sw]--(-)A3------------------------------------+-- vc --(+)A1---+-- o1
        (comp_on)                                                         (-)      |
                                                               pip -------+--[Rf 5M || Cf]---------+
                                                                          +--[sw]--[555.6k || Clo]-+
 o1, vc, leak --> A2 (four 100k, 150k taps to vss, 500k Rw and its match) --> iout
 iout --> A4 (R-2R, 6 bit, inverting) --> frac
 vc   --> A5 (A4's circuit, leak code) --> leak
 vc   --> A6 (driver, gain 12/5 about vref) --> vn
 pip  --[Cinj 10.0 pF, 128 units]-- code / 128 on vn, the rest on vc
```

The current output is iout = vref + Rf * Ip, where Ip flows from the channel
into the pipette. A4 gives frac = vref - (code / 64)(iout - vref), and A3 sums
the command and the fraction with gains of -1 and -1.6, so the compensation is
Rcomp = 1.6 * (code / 64) * Rf on the 5 MOhm range. Code 24 is 75% of a 4 MOhm
series resistance at the nominal 5 MOhm. Rf moves with sheet resistance and
temperature, so the code for a fraction is set from Rf as measured on the
channel at its temperature of use, and the lag is trimmed at that code. A5 gives leak = vref - (b / 64)(vc - vref) for leak code b,
and A2 adds a fifth of it, so iout = vref + Rf * Ip - 0.2 (b / 64)(vc - vref).
That subtracts 0.625 nS per code on the 5 MOhm range (39.4 nS at code 63) and
ten times that on the 500 kOhm range. The leak is set before break-in with the
seal alone at the pipette and stays for the whole cell, and it acts before A4
takes the compensation's fraction.

A2, A3, A4 and A5 use one op-amp leaf, whose nulling resistor is drawn in
two halves with their middle node rz brought out beside the Miller node comp.
A2 and A3 join rz to comp, for 10.5 kOhm: above its lag's corner A3 works as
a unity-gain follower, where a lower zero would leave a shelf in the loop
gain past the op-amp's second pole. A4 and A5 leave rz open, for 20 kOhm,
whose zero near 0.64 MHz gives their loops the phase advance that they need at their
0.5 to 0.6 MHz crossover against the summing node's 6 pF.

A6 holds vn = vref + (12/5)(vc - vref). The C-fast code puts code / 128 of the
10.0 pF injection array on vn and leaves the rest on vc, which the pipette
follows, so the array injects (7/5)(code / 128) * Cinj of the electrode's
charging current: 0.109 pF a code at tt on the schematic and about 0.12 pF
as extracted, up to 14.7 pF. At code 0 every unit
sits on vc and the array carries neither current nor A6's noise, but A1's loop
carries its whole capacitance at every code. Any C-fast bit also selects the
short lag, 0.6 + 0.15 * code us nominal, because with the electrode neutralized
the lag only has to damp the cell's own loop. The C-fast code is set before
break-in, after the leak and with the compensation off, because a code change
under the compensation moves charge into the cell.

2. Results
----------

The table below gives each row at the typical corner (3.3 V, 27 C) and at its
worst corner, from the `.ci/run` of this revision. The datasheet,
`doc/datasheet.rst`, gives every row at each corner at which it is held,
with its source and condition, the power, the offset with and without
compensation, the usable full scale, the compensable region and the area.
Most rows are held at all four corners. offset_sigma, offset_modes, power
and function_typical are held at tt only, the mismatch rows of the
linearity at tt, slow and slow_cold, bw_500k_margin at slow, and the
register's rows once. Every leaf is simulated as extracted from its layout
(capacitance only) in every bench of the channel. signoff's lines say 'met
on the schematic' where a bench still holds a leaf simulated from its
schematic, and 'met' where every leaf it holds is extracted. model_noise and
model_a1_noise come from the behavioural model, fitted at each corner to
block simulations of the same cells. The rows below the specification's are
the project's own.
`signoff run` writes the full table over every corner to
`build/signoff/hauclamp/spec/table.md`.

| row                       | limit            | tt       | worst corner          | status             |
|---------------------------|------------------|----------|-----------------------|--------------------|
| noise_5m                  | at most 12 pA    | 6.53 pA  | 6.96 pA (slow)        | met                |
| noise_5m_stretch          | at most 8 pA     | 6.53 pA  | 6.96 pA (slow)        | met (stretch)      |
| bw_5m                     | at least 30 kHz  | 225 kHz  | 152 kHz (slow_cold)   | met                |
| bw_500k                   | at least 200 kHz | 390 kHz  | 291 kHz (slow)        | met                |
| pm_5m                     | at least 45 deg  | 67.3 deg | 65.0 deg (fast)       | met                |
| pm_500k                   | at least 45 deg  | 71.5 deg | 70.0 deg (fast)       | met                |
| comp_tau                  | at most 70 us    | 50.9 us  | 51.5 us (slow)        | met                |
| comp_overshoot            | at most 10%      | 6.5%     | 9.7% (slow)           | met                |
| nl_5m                     | at most 0.1%     | 0.0011%  | 0.0020% (slow)        | met                |
| nl_500k                   | at most 0.1%     | 0.0007%  | 0.0007% (slow)        | met                |
| offset_sigma              | at most 3 mV     | 1.50 mV  | tt only, 30 samples   | met                |
| power                     | at most 3 mW     | 2.08 mW  | tt only               | met                |
| function_typical          | at most 2%       | 0.47%    | tt only               | met                |
| function                  | at most 25%      | 0.47%    | 22.75% (slow_cold)    | met                |
| function_clamp            | at most 2 mV     | 0.40 mV  | 0.46 mV (slow)        | met                |
| pm_a2                     | at least 45 deg  | 60.4 deg | 56.4 deg (fast)       | met                |
| pm_a3                     | at least 45 deg  | 69.3 deg | 59.9 deg (fast)       | met, 104 codes     |
| pm_a4                     | at least 45 deg  | 80.2 deg | 70.6 deg (fast)       | met, all 64 codes  |
| model_noise               | at most 10%      | 0.18%    | 0.26% (slow)          | met, model         |
| cfast_residual            | at most 0.2 pF   | 0.035 pF | 0.035 pF (tt)         | met                |
| comp_80_tau               | at most 40 us    | 40.1 us  | 43.7 us (slow)        | missed, pending    |
| comp_80_overshoot         | at most 10%      | 4.8%     | 4.8% (tt)             | met                |
| comp_wide_cfast_overshoot | at most 10%      | 0.0%     | 0.89% (slow)          | met                |
| cfast_drift_overshoot     | at most 10%      | 2.01%    | 2.01% (tt)            | met                |
| cfast_over_ringing        | at most 2        | 2        | 2 (tt)                | met                |
| noise_5m_cfast            | at most 12 pA    | 6.58 pA  | 7.19 pA (slow)        | met                |
| register rows             | see section 3    | met      | run once              | met, 15 rows       |
| nl_5m_mismatch            | at most 0.1%     | 0.0013%  | 0.0191% (slow_cold sample 12) | met, 30 samples    |
| nl_500k_mismatch          | at most 0.1%     | 0.0012%  | 0.0189% (slow_cold sample 12) | met, 30 samples    |
| comp_on_kick              | at most 1 mV     | 6.19 mV  | 6.57 mV (fast)        | missed, pending    |
| comp_drift_tau            | at most 70 us    | 48.3 us  | 49.2 us (slow)        | met                |
| comp_drift_overshoot      | at most 10%      | 4.88%    | 8.7% (slow)           | met                |
| comp_wide_ringing         | at most 2        | 2        | 2 (every corner)      | met                |
| comp_wide_rail            | at most 0 us     | 0 us     | 0 us (every corner)   | met                |
| model_a1_noise            | at most 2.0 pA   | 1.33 pA  | 1.53 pA (slow)        | met, model         |
| pip_load                  | at most 500 fF   | 73.5 fF  | one extracted netlist | met                |
| rf_orientation            | r1 on pip        | 1        | one extracted netlist | met                |
| leak_residual             | at most 0.625 nS | 0.014 nS | 0.29 nS (fast)        | met                |
| leak_monotonic            | DNL of -0.5 step | -0.03    | -0.03 (tt)            | met, all 64 codes  |
| leak_inl                  | at most 1 step   | 0.021    | 0.021 (tt)            | met, all 64 codes  |
| pm_a5                     | at least 45 deg  | 84.4 deg | 76.6 deg (fast)       | met, all 64 codes  |
| noise_5m_leak             | at most 12 pA    | 6.55 pA  | 6.98 pA (slow)        | met                |
| offset_modes              | at most 3 mV     | 2.76 mV  | tt only, 30 samples   | met, not 2.0 mV    |
| pm_a6                     | at least 45 deg  | 65.6 deg | 61.8 deg (fast)       | met, all 128 codes |
| bw_500k_margin            | at least 220 kHz | -        | 291 kHz (slow)        | met, slow only     |

function is the transimpedance error with Rf's kit temperature coefficient
applied at the corner's temperature and sheet resistance. The bench prints the
simulated figure beside it (15.0% at slow_cold), because the simulator drops
that coefficient, and the bandwidth and noise benches apply it in the same
way. With compensation on at code 24 the pipette offset sigma is 2.82 mV
(`offset`, vos_comp_mv), and 2.76 mV with the leak at code 16 and C-fast at
code 49 as well (offset_modes). That row names no mode in the specification and is held to
its 3 mV. The 2.0 mV that would leave a third in hand is not reached, and
`signoff/pending` says why.

Every loop's phase margin comes from Tian's double injection
(`benches/loop_probe.inc`, a voltage and a current injected in turn at one
break), which `tests/test_loop_probe.py` checks against an ideal two-pole
follower whose driving and feedback sides have comparable impedances. A3's,
A4's and A5's loops are each opened at the amplifier's output inside the
channel as built, ahead of its feedback network and of every load, with A1,
the specification's cell, A2, A5, A6 and the C-fast array from vc to the
pipette in place (`benches/channel_loop.inc`). pm_a3 (`benches/a3_loop.sp`)
covers, with C-fast off, every lag code with the compensation off and the
single-bit codes and both ends with it on, and those codes with the
compensation off and on with C-fast at code 1 (the short lag with the least
neutralization, which the C-fast code passes through as it is raised from 0)
and at code 49. In every mode the least margin over all 64 codes lies at
lag 0 or 63 (`make a3_margins`). The compensation runs there at code 1, because at
code 24 its own loop through the cell crosses over below the trimmed lag,
which the step benches judge, while A3's margin at its own crossover does
not depend on the code. A4's loop holds the compensation's own path through
the cell, so pm_a4 (`benches/a4_loop.sp`) runs each code where that path is
stable: at lag 63 on a cell whose series resistance puts the code at 75%
(code 0 on the specification's cell), and code 24 on the specification's
cell at lag 16, and with C-fast at code 49 and short lag 16. At code 24 with
lag 0 or 4, below the lag that the step bench trims at fast, the loop through
the cell turns the loop gain's phase a whole turn below A4's crossover and
the channel rings whatever A4's own margin; the bench prints those records
as pm_untrimmed, which judges no row. pm_a5 covers every leak code with the
compensation off and three with it at code 24 and lag 16.

The leak rows come from `benches/leak.py`, which sets the leak code as a user
does before break-in, with the electrode and the 100 MOhm seal alone at the
pipette (code 16 at tt, 14 to 18 at the other corners with the sheet
resistance), and steps through every code. The conductances are referred
through the simulated 5 MOhm range. With 75% compensation at a -80 mV hold
the membrane sits 2.03 mV beyond the command with the leak at code 0 and
0.59 mV short of it with the leak set (`comp_step`, tt).

The behavioural model, `model/channel.py`, gives the gain error, the input
noise of each source and the compensated step with the lag. The sign-off bench
`model` (`benches/model_fit.py`) fits its parameters at each corner from block
simulations (A1 extracted in its own loop, A2 driving A4 with A5 beside it, A3
with a spare op-amp), runs the noise bench's deck on the whole channel, and
compares the two: the model's integrated noise is within 0.13% of the
transistors' at every corner. It also runs the model's own trim of the
compensated step on the transistors, where tau agrees within 0.5 us and
overshoot within 0.4 points, and the leak at code 31, where the subtracted
conductance agrees within 0.2% (figures that gate nothing). A1's share of the noise is held to its 2.0 pA
budget by the project row model_a1_noise.

Every leaf is drawn by a short Magic script in `layout/` and has its own
configuration in `signoff/`, which signs it off alone with zero DRC errors
(KLayout deck and Magic's full rules), an LVS match and one row on the leaf
with its real load at every corner. The table lists them.

| leaf        | own row              | what it holds                                                       |
|-------------|----------------------|---------------------------------------------------------------------|
| a1          | a1_pm_5m, a1_pm_500k | A1's loop phase margin on both ranges, at least 45 degrees          |
| opamp       | opamp_pm_follower    | follower's loop margin into A2's network, at least 45 degrees       |
| bias        | bias_out_error       | every output within 1% of 5 uA into a diode load                    |
| mdac        | mdac_dnl             | ladder DNL over the 64 codes, at least -0.5 LSB                     |
| ctrl        | ctrl_truth_errors    | no output off its rail over 44 input vectors                        |
| driver      | driver_pm            | A6's loop margin into the array at code 127, at least 45 degrees    |
| cinj        | cinj_step            | every C-fast step rising and at most 0.2 pF                         |
| a2_network  | a2_network_balance   | common-mode gain at most 0.1% of the differential gain              |
| a3_network  | a3_network_lag       | lag within half a step of its straight line, every code, both modes |
| a4_feedback | a4_feedback_corner   | RC corner within 5% of the schematic's devices                      |
| a6_feedback | a6_feedback_ratio    | divider at 5/12 within 0.1%                                         |

The picture below shows every drawn leaf at one scale, generated from the
layouts (`make layout_image`). The datasheet gives each leaf's area.

![drawn leaves](doc/leaves_layout.png)

The input noise, the compensated step and the response of the current output
at tt are shown below (`make plots` after a sign-off run, from its records of
this revision, with the model's noise of each source beside the transistors').

![input noise](doc/noise_tt.png)

![compensated step](doc/comp_step_tt.png)

![bandwidth](doc/bandwidth_tt.png)

3. Pins
-------

The channel `hauclamp` (spice/hauclamp.spice) has the pins below. Logic inputs
are static 3.3 V CMOS levels. In every code bus the pin numbered 0 is the
least significant bit (comp0, lag0, leak0, cfast0). The compensation acts
only on the 5 MOhm range: on the 500 kOhm range ctrl keeps the fraction
switch open whatever the comp code.

| pin              | direction | function                                                                               |
|------------------|-----------|----------------------------------------------------------------------------------------|
| vdd, vss         | supply    | 3.0 to 3.6 V, 0 V                                                                      |
| vref             | input     | reference and bath potential, 1.4 V, 3.9 uA load, driven through 10 Ohm in every bench |
| ibias            | input     | 10 uA bias current into the pin                                                        |
| vclamp           | input     | command, the pipette follows vref - (vclamp - vref)                                    |
| pip              | input     | pipette electrode                                                                      |
| iout             | output    | vref + Rf * Ip, full scale +-1.2 V, into 10 pF                                         |
| range            | input     | 1 selects 5 MOhm, 0 selects 500 kOhm                                                   |
| comp0 to comp5   | input     | compensation fraction, code / 64, on the 5 MOhm range only                             |
| lag0 to lag5     | input     | lag trim, 12.6 + 0.6 * code us nominal, 0.6 + 0.15 * code us with C-fast on            |
| leak0 to leak5   | input     | leak subtraction, 0.625 nS * code on 5 MOhm nominal (0.54 to 0.73 nS over the corners) |
| cfast0 to cfast6 | input     | electrode neutralization, about 0.12 pF * code at tt, off at code 0                    |

vref supplies 3.9 uA at zero signal through A2's taps and Rw's match. Over
full scale A4's ladder adds (iout - vref) / 200 kOhm at compensation code 0,
and the load runs from 15 uA at iout = 0.2 V to -7 uA at iout = 2.6 V
(operating points of the channel at tt on the 5 MOhm range). A6's gain leg
adds (vc - vref) / 250 kOhm, and the lag bank's shunts a transient current
while vc moves with C-fast on. The lag trim is set once per cell by a search on the loop itself
(`benches/comp_step.py`): it takes the first code that settles with the
cell's admittance raised by 5% and whose next two codes settle too. The
actual lag is 1.31 times nominal at slow and 0.74 times at fast.

The control register (rtl/hauclamp_reg.sv) holds every code of the channel
and is loaded over a serial chain. It is built on sky130_fd_sc_hd at vccd
(1.60 to 1.95 V) and is not yet placed on the channel, which the benches
still drive from its static pins. Its pins are listed below.

| pin              | direction | function                                                            |
|------------------|-----------|---------------------------------------------------------------------|
| sclk             | input     | shift clock, 20 MHz at most, run only while a setting is loaded    |
| sdi              | input     | serial data, sampled on the rising edge of sclk                     |
| sdo              | output    | serial data to the next channel's sdi, launched on the falling edge |
| load             | input     | checks the frame and loads it on the first rising edge it is high   |
| rst_n            | input     | asynchronous reset to the quiet state, low active                   |
| range .. cfast   | output    | the 26 code bits, every one 0 in the quiet state                    |
| frame_error      | output    | sticky, set by a refused load, cleared by rst_n                     |
| load_passed      | output    | high from a load that passed the frame check until load falls       |

A frame has 40 bits, shifted in from bit 39. A load is taken only when the
sync field and the CRC-8 (polynomial 0x2F, initial value 0xFF, most
significant bit first) check. Otherwise the shadow keeps its setting and
frame_error is set. Every load, good or refused, copies the setting in use
and the flag back into the shift register with the reply pattern in place of
the sync field, so the next frame shifted through reads back what the
channel applies. The host sends the farthest channel's frame first.

| bits  | frame sent         | frame read back                            |
|-------|--------------------|--------------------------------------------|
| 39:34 | sync field 101100  | reply pattern 01001, then frame_error (34) |
| 33    | range              | range                                      |
| 32:27 | comp5 .. comp0     | comp5 .. comp0                             |
| 26:21 | lag5 .. lag0       | lag5 .. lag0                               |
| 20:15 | leak5 .. leak0     | leak5 .. leak0                             |
| 14:8  | cfast6 .. cfast0   | cfast6 .. cfast0                           |
| 7:0   | CRC-8 of bits 39:8 | CRC-8 of bits 39:8                         |

4. Use
------

The project needs `ngspice`, `xschem`, `magic`, `netgen`, `klayout` and the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, this command runs the whole channel at the typical corner
and prints every bench's figures:

    make channel

This one runs the tests of the project's own measurement code:

    make test

Both install the Python packages they need. `make layout` draws every leaf
from its script in `layout/` into `build/layout/LEAF.gds`, and extracts each
one flat into `build/pex/LEAF.spice` with parallel fingers merged, which the
channel's configuration names as the leaf's extracted netlist. Magic's own
extraction writes every finger as a device, which made the channel's
transients two to four times slower with the op-amp's 40-finger pairs. `make sim BENCH=noise CORNER=slow` runs one bench at
one corner, and `make signoff` runs the whole sign-off.
`make lag_scan` runs the step bench at every lag code at tt, slow, slow_cold
and fast, outside CI, and writes the table to `doc/lag_scan.rst`. Its run on
this revision shared the machine with a CI run and stopped at the bench's
40-minute time-out, after codes 45 to 49, which the record states. The
time-out is now 60 minutes. `make comp_region` maps the membrane's tau and overshoot
against Rs, compensation and lag code from the model fitted at the same four
corners, once with C-fast off and once with it set for the electrode, runs
three points of each map on the transistors, outside CI (13 minutes on three
cores, beside a sign-off run), and writes `doc/comp_region.rst` and
`doc/comp_region.png`. `make cfast_choice` compares the candidates for Cinj,
the driver's gain and the short lag step in the model at each corner, outside
CI, and writes `doc/cfast_choice.rst`. `make fullscale_sweep` runs the DC transfer at every
command from -150 to +150 mV, at 3.0, 3.3 and 3.6 V, on both ranges and at
the four corners, outside CI (95 minutes on three cores), and writes
`doc/fullscale_sweep.rst`. `make a3_margins` runs A3's loop in the channel at
every lag code with the compensation on as well as off, with C-fast off, at
code 1 and at code 49, at the four corners and at fast with high passives,
outside CI, and writes `doc/a3_margins.rst`. `make crossings` runs every bench once at the crossings
of the specification's ranges, outside CI, and prints the table recorded in
`doc/design_notes.rst`. `make sim BENCH=leak` runs the leak search and the
leak DAC's steps. `make datasheet` writes `doc/datasheet.rst` and its
plots from the last sign-off run, and makes that run first when there is
none. `.ci/run` installs
everything, builds the netlists from the schematics and the leaves' layouts, runs
`signoff run` on every configuration in `signoff/` and then `make test`. On
this machine (8 cores) a clean clone took 38.7 minutes with an empty HOME.
The records of `make fullscale_sweep` and `make lag_scan` were made before
the leak subtraction and C-fast were added and have not been run again since.
Those of `make comp_region` and `make cfast_choice` were made before the
op-amp's nulling resistor was split into the two halves that A2 and A3 join
and A4 and A5 keep in series, A2 gained its lead capacitors and A3's fixed
lag capacitor was doubled, and have not been run again since either.

5. Files
--------

The sources are arranged as follows.

| folder      | contents                                                        |
|-------------|-----------------------------------------------------------------|
| cells/      | xschem leaf cells, one a leaf (table of section 2)              |
| layout/     | Magic scripts of the leaves and their shared procedures         |
| spice/      | hand-written levels above: a2, a3, a4 (A4 and A5), a6, channel  |
| rtl/        | control register in SystemVerilog                               |
| tb/         | register testbench and reset test (Icarus)                      |
| flow/       | register synthesis and OpenROAD flow scripts                    |
| benches/    | ngspice benches, the step bench and the measurement code        |
| model/      | behavioural model of the channel and the fits of its parameters |
| signoff/    | sign-off configuration, the locked limits and the pending list  |
| tests/      | tests of the measurement code and the model, the planted faults |
| doc/        | datasheet, design review, design notes and the recorded sweeps  |
