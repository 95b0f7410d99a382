hauclamp
========

hauclamp is one whole-cell patch-clamp headstage channel for SKY130, built as
hard IP for a planar-electrode screening chip with several hundred channels.
A transimpedance headstage holds the pipette at the command and returns its
current through a 5 MOhm or 500 kOhm feedback resistor. A difference amplifier
gives the current output. Series-resistance compensation adds a DAC-set
fraction of that output to the command through a trimmed single-pole lag. The
channel uses only 5 V MOS devices, the kit's poly resistors and MIM capacitors,
on a 3.0 to 3.6 V supply over 0 to 70 C.

1. Block diagram
----------------

The compensation loop closes through A2, A4 and A3 back to A1's
non-inverting input.

```
 vclamp --[R3a 400k]--+--[R3f 400k || Clag(lag[5:0])]--+
                      |                                |
 frac --[R3b 250k]-[sw]--(-)A3-------------------------+-- vc --(+)A1---+-- o1
        (comp_on)                                              (-)      |
                                                    pip -------+--[Rf 5M || Cf]---------+
                                                               +--[sw]--[555.6k || Clo]-+
 o1, vc --> A2 (four 100k, gain 1, ref vref) --> iout --> A4 (R-2R, 6 bit, inverting) --> frac
```

The current output is iout = vref + Rf * Ip, where Ip flows from the channel
into the pipette. A4 gives frac = vref - (code / 64)(iout - vref), and A3 sums
the command and the fraction with gains of -1 and -1.6, so the compensation is
Rcomp = 1.6 * (code / 64) * Rf on the 5 MOhm range. Code 24 is 75% of a 4 MOhm
series resistance.

2. Results
----------

The table below gives each row at the typical corner (3.3 V, 27 C) and at its
worst corner, from the `.ci/run` of the revision before A1 was drawn. Every
figure in it comes from the schematics (leaf cells netlisted from xschem, no
layout extracted). The last
two rows are the project's own, with 30 fixed-seed mismatch samples at tt,
slow and slow_cold. `signoff run` writes the full table over every corner to
`build/signoff/hauclamp/spec/table.md`.

| row              | limit          | tt         | worst corner        | status            |
|------------------|----------------|------------|---------------------|-------------------|
| noise_5m         | at most 12 pA  | 6.28 pA    | 6.59 pA (slow)      | met               |
| noise_5m_stretch | at most 8 pA   | 6.28 pA    | 6.59 pA (slow)      | met (stretch)     |
| bw_5m            | at least 30 kHz | 190 kHz   | 136 kHz (slow_cold) | met               |
| bw_500k          | at least 200 kHz | 337 kHz  | 251 kHz (slow)      | met               |
| pm_5m            | at least 45 deg | 77.2 deg  | 74.8 deg (fast)     | met               |
| pm_500k          | at least 45 deg | 70.3 deg  | 69.2 deg (fast)     | met               |
| comp_tau         | at most 70 us  | 47.7 us    | 48.7 us (slow)      | met               |
| comp_overshoot   | at most 10%    | 3.7%       | 6.8% (slow)         | met               |
| nl_5m            | at most 0.1%   | 0.0004%    | 0.0009% (fast)      | met               |
| nl_500k          | at most 0.1%   | 0.0002%    | 0.0008% (slow)      | met               |
| offset_sigma     | at most 3 mV   | 1.13 mV    | tt only, 30 samples | met               |
| power            | at most 3 mW   | 1.30 mW    | tt only             | met               |
| function_typical | at most 2%     | 0.016%     | tt only             | met               |
| function         | at most 25%    | 0.016%     | 15.0% (slow_cold)   | met               |
| function_clamp   | at most 2 mV   | 0.25 mV    | 0.28 mV (slow_cold) | met               |
| pm_a2            | at least 45 deg | 69.7 deg  | 66.0 deg (fast)     | met               |
| pm_a3            | at least 45 deg | 120.4 deg | 115.5 deg (slow_cold) | met             |
| pm_a4            | at least 45 deg | 67.4 deg  | 62.0 deg (fast)     | met               |
| model_noise      | at most 10%    | none       | none                | open, no model yet |
| nl_5m_mismatch   | at most 0.1%   | 0.045%     | 0.093% (slow)       | met, 30 samples   |
| nl_500k_mismatch | at most 0.1%   | 0.046%     | 0.093% (slow)       | met, 30 samples   |
| comp_drift_tau   | at most 70 us  | 44.9 us    | 46.1 us (slow)      | met               |
| comp_drift_overshoot | at most 10% | 1.3%      | 5.3% (slow)         | met               |
| comp_wide_ringing | at most 2     | 2          | 2 (every corner)    | met               |
| comp_wide_rail   | at most 0 us   | 0 us       | 0 us (every corner) | met               |

3. Pins
-------

The channel `hauclamp` (spice/hauclamp.spice) has the pins below. Logic inputs
are static 3.3 V CMOS levels.

| pin            | direction | function                                          |
|----------------|-----------|---------------------------------------------------|
| vdd, vss       | supply    | 3.0 to 3.6 V, 0 V                                 |
| vref           | input     | reference and bath potential, 1.4 V               |
| ibias          | input     | 10 uA bias current into the pin                   |
| vclamp         | input     | command, the pipette follows vref - (vclamp - vref) |
| pip            | input     | pipette electrode                                 |
| iout           | output    | vref + Rf * Ip, full scale +-1.2 V                |
| range          | input     | 1 selects 5 MOhm, 0 selects 500 kOhm              |
| comp0 to comp5 | input     | compensation fraction, code / 64                  |
| lag0 to lag5   | input     | lag trim, 12.0 + 0.6 * code us nominal            |

A1 and its feedback network are now drawn in Magic, and every bench of the
channel simulates the extracted A1. Its own configuration, `signoff/a1.toml`,
signs it off alone with zero DRC errors, an LVS match and a phase margin of
75.9 degrees or more on the 5 MOhm range and 68.9 degrees or more on the
500 kOhm range over the four corners. A1 covers 24,958 um2 (`a1.area_um2`),
and the capacitance at pip besides the electrode is 74 fF. The design notes,
section 7, compare the channel's loop, bandwidth and noise before and after
extraction. With the extracted A1 the fixed-seed samples change, and the
rows nl_5m_mismatch and nl_500k_mismatch are missed at slow (0.119% and
0.125%) and slow_cold (0.117% and 0.118%), at A2's input handover. The picture below is generated from the layout
(`make layout_image`).

![A1 layout](doc/a1_layout.png)

The compensated step at tt and the response of the current output are shown
below (`make plots` after a sign-off run, from its records). Both plots come
from the sign-off run of the revision with the three-bit lag.

![compensated step](doc/comp_step_tt.png)

![bandwidth](doc/bandwidth_tt.png)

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

Both install the Python packages they need. `make layout` draws A1 into
`build/layout/a1.gds`. `make sim BENCH=noise CORNER=slow` runs one bench at
one corner, and `make signoff` runs the whole sign-off.
`make lag_scan` runs the step bench at every lag code at tt, slow, slow_cold
and fast, outside CI (about 35 minutes on three cores), and writes the table
to `doc/lag_scan.rst`. `.ci/run` installs
everything, builds the netlists from the schematics and A1's layout, runs
`signoff run` on every configuration in `signoff/` and then `make test`.

5. Files
--------

The sources are arranged as follows.

| folder      | contents                                                        |
|-------------|-----------------------------------------------------------------|
| cells/      | xschem leaf cells: a1, opamp, bias, mdac, ctrl                  |
| layout/     | Magic script that draws A1 and its feedback network             |
| spice/      | hand-written levels above: a2, a3, a4 and the channel hauclamp  |
| benches/    | ngspice benches, the step bench and the measurement code        |
| signoff/    | sign-off configuration, the locked limits and the pending list  |
| tests/      | tests of the measurement code and the planted faults            |
| doc/        | design review, design notes and the lag scan                    |
