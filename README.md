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
 vclamp --[R3a 400k]--+--[R3f 400k || Clag(lag)]--+
                      |                           |
 frac --[R3b 250k]-[sw]--(-)A3--------------------+-- vc --(+)A1---+-- o1
        (comp_on)                                         (-)      |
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

The table below gives each row of the specification at the typical corner
(3.3 V, 27 C) from the sign-off run of this revision, on the schematics. The
full table over every corner is written by `signoff run` to
`build/signoff/hauclamp/spec/table.md`.

RESULTS_TABLE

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
| lag0 to lag2   | input     | lag trim, 12.4 + 1.8 * code us nominal            |

4. Use
------

The project needs `ngspice`, `xschem` and the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

On a fresh machine, this command runs the whole channel at the typical corner
and prints every bench's figures:

    make channel

This one runs the tests of the project's own measurement code:

    make test

Both install the Python packages they need. `make sim BENCH=noise CORNER=slow`
runs one bench at one corner, and `make signoff` runs the whole sign-off.
`.ci/run` installs everything, builds the netlists from the schematics, runs
`signoff run` on every configuration in `signoff/` and then `make test`.

5. Files
--------

The sources are arranged as follows.

| folder      | contents                                                        |
|-------------|-----------------------------------------------------------------|
| cells/      | xschem leaf cells: a1, opamp, bias, mdac, ctrl                  |
| spice/      | hand-written levels above: a2, a3, a4 and the channel hauclamp  |
| benches/    | ngspice benches, the step bench and the measurement code        |
| signoff/    | sign-off configuration, the locked limits and the pending list  |
| tests/      | tests of the measurement code and the planted faults            |
| doc/        | design review and design notes                                  |
