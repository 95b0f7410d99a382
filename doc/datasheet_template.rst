..
   datasheet_template.rst: text of the hauclamp datasheet, tables marked
   doc/write_datasheet.py fills the marked tables from a sign-off run and
   writes doc/datasheet.rst. Edit this file, never the output.

==========================================
hauclamp: whole-cell patch-clamp headstage
==========================================

1. Channel
==========

hauclamp is one whole-cell voltage-clamp channel on SKY130 for a
planar-electrode screening chip. A transimpedance amplifier (A1) holds the
pipette at the command and returns the pipette current through a 5 MOhm
res_xhigh_po resistor, or through that resistor in parallel with a
555.6 kOhm branch on the 500 kOhm range. A difference amplifier (A2) removes
the clamp potential and gives the current output iout = vref + Rf * Ip. A
6-bit multiplying DAC with an inverting amplifier (A4) returns a fraction of
iout, and a summer (A3) adds it to the command through a trimmed single-pole
lag, which compensates the series resistance by
Rcomp = 1.6 * (code / 64) * Rf. Code 24 is 75% of a 4 MOhm series resistance
at the nominal 5 MOhm. Rf moves with sheet resistance and temperature, so the
code for a fraction is set from Rf as measured on the channel at its
temperature of use, and the lag is trimmed at that code.
A second DAC of the same circuit (A5), driven from the clamp potential vc,
subtracts a set leak conductance from iout before the fraction is taken, so
iout = vref + Rf * Ip - 0.2 * (leak code / 64) * (vc - vref). A driver (A6)
and a switched array of MIM units (Cinj) inject the electrode's charging
current into the pipette before the compensation takes its fraction.

The channel uses only 5 V MOS devices, res_high_po and res_xhigh_po
resistors and MIM capacitors. It runs from one supply of 3.0 to 3.6 V over 0
to 70 C, with every analog signal referred to vref, which is also the bath.

Every figure below names its source. "Every leaf extracted" means that each
leaf was simulated from its drawn layout (capacitance only), with estimated
loads on the wires between leaves. "Model" means the behavioural model of
section 9, fitted at the same corner.

2. Pins
=======

The channel (spice/hauclamp.spice) has the pins below. Logic inputs are
static 3.3 V CMOS levels.

+----------------+-----------+------------------------------------------------------+
| pin            | direction | function                                             |
+================+===========+======================================================+
| vdd, vss       | supply    | 3.0 to 3.6 V, 0 V                                    |
+----------------+-----------+------------------------------------------------------+
| vref           | input     | reference and bath potential, 1.4 V, 3.9 uA load,    |
|                |           | driven through 10 Ohm in every bench                 |
+----------------+-----------+------------------------------------------------------+
| ibias          | input     | 10 uA bias current into the pin                      |
+----------------+-----------+------------------------------------------------------+
| vclamp         | input     | command, the pipette follows vref - (vclamp - vref)  |
+----------------+-----------+------------------------------------------------------+
| pip            | input     | pipette electrode                                    |
+----------------+-----------+------------------------------------------------------+
| iout           | output    | vref + Rf * Ip, full scale +-1.2 V, into 10 pF       |
+----------------+-----------+------------------------------------------------------+
| range          | input     | 1 selects 5 MOhm, 0 selects 500 kOhm                 |
+----------------+-----------+------------------------------------------------------+
| comp0 to comp5 | input     | compensation fraction, code / 64, off at code 0      |
+----------------+-----------+------------------------------------------------------+
| lag0 to lag5   | input     | lag trim, 12.6 + 0.6 * code us nominal, and          |
|                |           | 0.6 + 0.15 * code us with any C-fast bit set         |
+----------------+-----------+------------------------------------------------------+
| leak0 to leak5 | input     | leak subtraction, 0.625 nS * code on 5 MOhm nominal, |
|                |           | 0.54 to 0.73 nS * code with Rf over the corners      |
+----------------+-----------+------------------------------------------------------+
| cfast0 to      | input     | electrode neutralization, about 0.12 pF * code at tt |
| cfast6         |           | as extracted, off at code 0                          |
+----------------+-----------+------------------------------------------------------+

In every code bus the pin numbered 0 is the least significant bit (comp0,
lag0, leak0, cfast0). The compensation acts only on the 5 MOhm range, and is
on only when range is 1 and the code is not zero.

3. Conditions
=============

The rows are held at the four corners below, with these exceptions:
offset_sigma, offset_modes, power and function_typical at tt only (mismatch
is drawn at tt, and the specification sets power and the nominal
transimpedance there), nl_5m_mismatch and nl_500k_mismatch at tt, slow and
slow_cold, bw_500k_margin at slow, and the register's rows once, because its
flow times vccd's corners itself. The cell is R_s 4 MOhm, C_m 40 pF, R_m
100 MOhm, a 100 MOhm seal and a 5 pF electrode, and command steps have a
5 us 10-90% edge. iout drives 10 pF, and vref is driven through 10 Ohm.

+-----------+---------+------------+--------------+----------------------+
| corner    | process | supply, V  | temperature  | resistors, MIM       |
+===========+=========+============+==============+======================+
| tt        | tt      | 3.3        | 27 C         | typical              |
+-----------+---------+------------+--------------+----------------------+
| slow      | ss      | 3.0        | 70 C         | high                 |
+-----------+---------+------------+--------------+----------------------+
| slow_cold | ss      | 3.0        | 0 C          | high                 |
+-----------+---------+------------+--------------+----------------------+
| fast      | ff      | 3.6        | 0 C          | low                  |
+-----------+---------+------------+--------------+----------------------+

ngspice drops res_xhigh_po's temperature coefficient. Every figure that
depends on Rf's value (the transimpedance, the bandwidth and Rf's share of
the noise) is corrected with the kit's tc1 = -1.47e-3 - 5e-7 * rs per K and
tc2 = 2.7e-6 per K2 about 25 C. Rf is 11.2% below its simulated value at
slow and 6.7% above it at slow_cold.

4. Characteristics
==================

4.1 Specification
-----------------

The table gives every row of the specification at each corner, from the
sign-off run named in section 12. Rows with mismatch samples give the worst of
their fixed-seed samples, and offset_sigma gives the sigma of 30 samples. A
dash marks a corner at which the row is not taken.

{{rows}}

noise_5m_stretch is the specification's stretch row and gates nothing. It is
met at every corner.

4.2 Project rows
----------------

The rows below are the design's own, held in the same sign-off run.

{{project_rows}}

4.3 A1 alone
------------

A1 is also signed off alone (signoff/a1.toml) with zero DRC errors in the
KLayout deck and in Magic's full rules, an LVS match, and the rows below.

{{a1_rows}}

5. Power and offset
===================

The channel draws the power given by the power row of section 4.1, at 3.3 V
and tt, from a supply ramp with every amplifier settled.

The pipette offset is taken with the channel clamped at zero command and the
specification's cell at the pipette, over the 30 fixed-seed mismatch samples
at tt. The row is taken with the compensation off, as a pipette offset is
nulled in the bath. With the compensation on, A1's offset reaches iout as a
pipette current would and is fed back, A2's and A4's offsets reach vc through
the fraction path, and A3's noise gain rises, so the offset grows. The specification's row
names no mode, so the project row offset_modes also holds the offset to
3 mV with the compensation at code 24, the leak at code 16 and C-fast at code
49, which neutralizes the specification's electrode at tt.

{{offset}}

6. Leak subtraction
===================

A5 takes b = leak code / 64 of vc - vref, inverted, and A2 adds a fifth of
it to iout through a 500 kOhm resistor (Rw) matched by a second Rw from vref
to its inverting input. The subtracted conductance is w * b / Rf with
w = 0.2, from 0 to 39.4 nS in steps of 0.625 nS on the 5 MOhm range and ten
times that on the 500 kOhm range. It follows vc, the potential at which A1
holds the pipette, and acts before A4 takes the compensation's fraction.

The leak code is set before break-in, with the electrode and the seal alone
at the pipette and the compensation off. The bench ``leak`` measures the DC
conductance from holds at -80 and +20 mV at code 0, takes the nearest code,
measures again, and then steps through every code with the pipette 100 mV
above the bath. The code then stays for the whole cell, so that the
compensation sees the cell's current but not the seal's. The step bench
``comp_step`` gives the membrane's error at a -80 mV hold with 75%
compensation, at leak code 0 and at the code found before break-in (negative
is beyond the command), and ``noise`` takes the input noise at leak code 63
as well as at code 0. ``function`` sets the leak code during a -50 mV hold
with the specification's cell and gives the step that iout keeps, referred to
the input. The table gives these figures from the sign-off run, on the
transistors with every leaf extracted. The conductances are referred through the
simulated 5 MOhm range, which carries no temperature coefficient, so the
codes differ between corners with the sheet resistance.

{{leak}}

The offset with the leak at code 16 is given in section 5.

7. Electrode neutralization
===========================

A6 holds vn = vref + (12/5)(vc - vref) with a fixed gain. The injection array
(Cinj) has 128 MIM units of 78 fF at tt with their top plates on the pipette.
The C-fast code puts code / 128 of them on vn and leaves the rest on vc, which
the pipette follows, so the array supplies the charging current of
(7/5)(code / 128) * Cinj, 0.109 pF a code at tt on the schematic. As
extracted, with the metal4 coupling that Magic counts over each plate, it
is about 0.12 pF a code, up to 14.7 pF at tt and 12.8 pF at fast. At code 0 every unit sits on vc, so the array carries neither
current nor A6's noise. A1's loop carries the whole array at every code, and
the noise, bandwidth and A1 loop rows are taken with it in place. Any C-fast
bit switches the 20 fixed lag units out and moves the lag bits down two
places, from a quarter unit up, so the lag is 0.6 + 0.15 * code us nominal.

The codes are set in a fixed order, as the step bench ``comp_step`` does:
the leak before break-in, then C-fast before break-in with the seal
subtracted and the compensation off, then the compensation and the lag. The
C-fast search takes the code that brings the charge of iout's fast transient
after a 100 mV command step nearest zero. The lag search with C-fast on
starts from Rcomp times the capacitance that C-fast leaves, and takes the
first code that settles both with 0.25 pF more at the pipette and with C-fast
1 pF over, with the next two codes settling too. The C-fast code must not be
changed while the compensation is on, because a code change then moves the
charge Cneut * (vc - vref) into the cell through the compensation. The
whole-channel transient ``function`` sets C-fast to code 49 at 805 us, on
the 500 kOhm range before the compensation comes on, and keeps it through the
compensated hold and the overload, so its clamp row is taken with C-fast on.

The table gives the searches and the steps at 80% of the specification's
cell and for the 10 pF electrode at 75%, with the noise at C-fast code 49 and
A6's closed loop, from the sign-off run on the transistors with every leaf extracted.

{{cfast}}

8. Full scale and compensation range
====================================

8.1 Usable full scale
---------------------

The usable full scale is recorded in doc/fullscale_sweep.rst (``make
fullscale_sweep``, on the transistors with A1 extracted, compensation off).
That record was made before the leak subtraction and C-fast were added and
has not been run again since. It
is the largest excursion of iout from vref, up to the specification's 1.2 V,
over which, with vref driven through 10 Ohm, the DC transfer stays within
1.2 mV of its small-signal line and the pipette within 1 mV of its potential
at zero current. Every command from
-150 to +150 mV in steps of 50 mV, at 3.0, 3.3 and 3.6 V, on both ranges and
at each of the four corners, keeps the full 1.2 V in both polarities.

The linear range without the 1.2 V cap is smallest at a -150 mV command in
the negative polarity, where vc sits 150 mV below vref and A1's output must
reach 0.05 V. It is 1.214 V there, at 3.0 V on the 500 kOhm range at slow and
fast, which leaves 14 mV of margin. A1's output reaches within 20 to 40 mV
of the rails, and A2 limits the other polarity at 1.35 V or more. The
headroom model of model/fullscale.py, fitted to the 3.0 and 3.6 V points,
agrees with the 3.3 V points within 17.5 mV of linear range.

8.2 Compensable region
----------------------

The compensable region is recorded in doc/comp_region.rst (``make
comp_region``, from the model fitted at each corner, with three points of each
corner's map on the transistors), once with C-fast off and once with C-fast
set for the 5 pF electrode and the short lag. The table gives, at each series
resistance, the compensation for which some lag code holds tau at most 70 us
and overshoot at most 10% for the 100 mV step, with the specification's 5 pF
electrode, first with C-fast off and then with it set. Above 10 MOhm no point
is held in either map. The record was made before the op-amp's nulling
resistor was split into the two halves that A2 and A3 join and A4 and A5
keep in series, A2 gained its lead capacitors and A3's fixed lag capacitor
was doubled, and has not been run again since.

.. list-table::
   :header-rows: 1

   * - Rs, MOhm
     - tt
     - slow
     - slow_cold
     - fast
   * - 2
     - 30-70%, 10-80%
     - 40-65%, 10-75%
     - 40-60%, 20-80%
     - 20-75%, 20-80%
   * - 2.5
     - 40-75%, 30-80%
     - 50-65%, 30-75%
     - 50-70%, 30-80%
     - 40-75%, 30-80%
   * - 3
     - 50-75%, 40-80%
     - 60-70%, 50-80%
     - 50-70%, 50-80%
     - 50-75%, 40-80%
   * - 3.5
     - 60-75%, 50-80%
     - 60-75%, 50-80%
     - 60-75%, 60-80%
     - 50-75%, 50-80%
   * - 4
     - 60-75%, 60-85%
     - 60-75%, 60-80%
     - 60-75%, 60-80%
     - 60-75%, 60-85%
   * - 5
     - 65-75%, 65-85%
     - 65-75%, 65-80%
     - 65-75%, 65-80%
     - 65-75%, 65-80%
   * - 6
     - 70-75%, 70-80%
     - 70-75%, 70-80%
     - 70-75%, 70-80%
     - 70-80%, 70-80%
   * - 7
     - 70-75%, 75-80%
     - 70-75%, 75-80%
     - 75%, 75-80%
     - 70-80%, 75-80%
   * - 8
     - 75%, 75-80%
     - 75%, 75-80%
     - 75%, 75-80%
     - 75-80%, 75-80%
   * - 9
     - none, 80%
     - 75%, 80%
     - 75%, 80%
     - none, none
   * - 10
     - 75%, none
     - none, 80%
     - none, 80%
     - none, none

With C-fast off the model agrees with the transistors within 4.7% on tau and
3.7 points on overshoot at the three points of each corner. At the large-Rs
edge of each corner's region the transistors ring once more than the model or
reach a rail, so the region's large-Rs end is optimistic by about one step of
Rs. With C-fast set the model agrees within 1.5% on tau and 0.8 points on
overshoot, and the transistors miss only at the small point at tt (10.2%
overshoot against the model's 9.4%). Neither map adds the margins of the lag
search, which with C-fast on also requires the trim to settle with C-fast
1 pF over, so the search can choose a longer lag than the map's best code
(section 7).

The electrode range that the lag holds at 4 MOhm and 75% is given below, from
the same record. With C-fast off it is narrow at slow and slow_cold, where
the shortest lag is 15.6 to 16.3 us (comp_step). With C-fast each electrode takes its own
code, and the array's top code bounds the range.

.. list-table::
   :header-rows: 1

   * - corner
     - electrode held, C-fast off, pF
     - electrode held, C-fast set, pF
   * - tt
     - 2.0 to 11.66
     - 2.0 to 13.69
   * - slow
     - 4.0 to 6.59
     - 2.0 to 15.75
   * - slow_cold
     - 4.0 to 6.06
     - 2.0 to 15.72
   * - fast
     - 2.0 to 11.53
     - 2.0 to 11.78

The project rows comp_wide_ringing and comp_wide_rail show on the transistors
that the same trim settles a 10 pF electrode at every corner without railing
A1. The table gives that trim from ``comp_step`` in the sign-off run. Where
its overshoot passes the 10% of comp_overshoot, the 10 pF electrode lies
outside the range above, as the model predicts.

{{wide}}

9. Behavioural model
====================

The Python model (model/channel.py) gives the gain error, the input noise,
the leak subtraction and the compensated step from parameters that the
sign-off bench ``model`` (benches/model_fit.py) fits at each corner from
block simulations: A1 with its feedback network (extracted) in its own loop,
with the electrode at 5 and at 15 pF to separate the part of its noise that
grows with the capacitance at the pipette, A2 driving A4 with A5 beside it,
A3 with a spare op-amp, and A6 with the array into a held pipette. The model
keeps A1's loop load (electrode, pipette and the whole Cinj) apart from the
capacitance that the command charges (electrode and pipette less the
neutralized part). The bench then runs the noise bench's deck on the whole
channel, the leak at code 31, and the model's own trims of the compensated
step at 75% and, with C-fast, at 80% on the transistors. The table gives the
noise shares, both totals, the leak and the steps on both, from the sign-off
run. The leak and the step on the transistors use Rf as simulated,
and the model is given the same Rf for them.

{{model}}

The model agrees with the transistors on integrated noise within 0.2% at
every corner, against the 10% of the model_noise row. A1's share is held to
the 2.0 pA of the noise budget by the model_a1_noise row.

10. Control register
====================

The control register (rtl/hauclamp_reg.sv) holds every code of the channel
and is loaded over a serial chain through the channel array. It is
synthesised and routed on sky130_fd_sc_hd at vccd (1.60 to 1.95 V) by the
kit's stock OpenROAD flow (flow/reg_flow.sh). It is not yet placed on the
channel, whose benches drive the code pins directly.

10.1 Pins
---------

The register has the pins below. rst_n, sclk, sdi and load are vccd-level
inputs.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - sclk
     - input
     - shift clock, 20 MHz at most, run only while a setting is loaded
   * - sdi
     - input
     - serial data, sampled on the rising edge of sclk
   * - sdo
     - output
     - serial data to the next channel's sdi, launched on the falling edge
   * - load
     - input
     - checks the frame and loads it on the first rising edge of sclk at
       which it is high
   * - rst_n
     - input
     - asynchronous reset to the quiet state, low active, released with
       sclk idle
   * - range, comp5..0, lag5..0, leak5..0, cfast6..0
     - output
     - the 26 code bits, bit 0 the least significant of each bus
   * - frame_error
     - output
     - sticky, set by a refused load, cleared by rst_n
   * - load_passed
     - output
     - high from a load that passed the frame check until load falls or the
       next sclk edge

10.2 Frame
----------

A frame has 40 bits and is shifted in from bit 39, the farthest channel's
frame first. The table gives the frame sent and the frame read back.

.. list-table::
   :header-rows: 1

   * - bits
     - frame sent
     - frame read back
   * - 39:34
     - sync field 101100
     - reply pattern 01001, then frame_error at bit 34
   * - 33
     - range
     - range
   * - 32:27
     - comp5 to comp0
     - comp5 to comp0
   * - 26:21
     - lag5 to lag0
     - lag5 to lag0
   * - 20:15
     - leak5 to leak0
     - leak5 to leak0
   * - 14:8
     - cfast6 to cfast0
     - cfast6 to cfast0
   * - 7:0
     - CRC-8 of bits 39:8
     - CRC-8 of bits 39:8

The CRC-8 has the polynomial 0x2F, the initial value 0xFF and no final XOR,
and is fed most significant bit first. In a 40-bit frame it detects every
error of up to three bits and every error of an odd number of bits. The
sync field's leading and trailing parts never match, so every frame slipped
by one to five bits fails it whatever the codes.

10.3 Load and read-back
-----------------------

The host shifts one frame for each channel of the chain on the rising edges
of sclk and raises load for one rising edge, holding it until sclk falls.
At that edge every channel checks its frame. A frame whose sync field and
CRC check is taken into the shadow, so every code changes on one edge, and
load_passed rises. A refused frame leaves the shadow as it was and sets
frame_error. Either way the setting in use, the flag and a fresh CRC are
copied into the shift register behind the reply pattern, which no channel
takes as a frame, so the next frames shifted through read back what every
channel applies. rst_n sets the quiet state: every code bit 0, which is the
500 kOhm range with every code 0, on which ctrl keeps the compensation off
whatever the comp code. sdo leaves through a falling-edge stage, so the hop
to the next channel has half a clock period of hold margin against the
skew of sclk between neighbours, and sclk may run along the chain in either
direction within the skew given below.

The table gives the routed register's timing at vccd's slow (ss, 1.60 V)
and fast (ff, 1.95 V) corners with a 5% derate at the 50 ns clock, alone and
as two chained copies with the hop, its area and power, and the figures of
its bench and reset test, from the sign-off run (``reg_flow``,
``reg_bench``, ``reg_reset``). The power is taken from the routed register
by OpenROAD at the typical corner (1.80 V, 25 C) with sdi toggling on half
the cycles and no net counted above one transition a cycle, which leaves out
glitches. A one-off simulation of the routed netlist with 2000 random bits,
which the project does not keep, gave 227 uW. With sclk stopped only
leakage remains.

{{register}}

11. Area
========

The channel's area is the sum of its leaves, each counted as often as the
channel places it, plus an allowance of a fifth of that sum for the wiring
between the leaves. A drawn leaf gives the bounding box of its layout from
its own sign-off run (signoff/LEAF.toml). A leaf not yet drawn, and any device
still held in a SPICE level, gives the summed area of its devices (MOS gate
area, resistor body, MIM plate), an estimate that leaves out wiring, spacing
and wells. The table gives each leaf's share.

{{area}}

12. Curves and run
==================

The tables and the curves come from one ``signoff run`` of each
configuration in signoff/ at the revision of this file, and the plots from
its records at tt (``make datasheet``). The plots are generated by
doc/plot_figures.py and doc/plot_layout.py, and say so.

.. figure:: noise_tt.png

   Input current noise density at tt on the transistors, with the model's
   share of each source (doc/plot_figures.py).

.. figure:: bandwidth_tt.png

   Response of the current output on both ranges at tt (doc/plot_figures.py).

.. figure:: comp_step_tt.png

   Compensated 100 mV steps at tt, 75% of 4 MOhm, trimmed lag
   (doc/plot_figures.py).

.. figure:: comp_region.png

   Compensable region at tt from the model, C-fast off on the left and set
   on the right (doc/write_comp_region.py, from ``make comp_region``).

.. figure:: a1_layout.png

   Layout of A1 with its feedback network (doc/plot_layout.py, from
   ``make layout_image``).

.. figure:: leaves_layout.png

   Every drawn leaf at one scale (doc/plot_layout.py, from build/layout/*.gds
   by ``make layout_image``).
