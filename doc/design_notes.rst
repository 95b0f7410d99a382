.. ============================================================================
.. design_notes.rst: design failures, causes and fixes
.. ============================================================================

=======================
hauclamp design notes
=======================

1. Scope
========

Each failure met while the channel was designed is kept here with its cause
and its fix. Figures in sections 2 to 6 come from the schematics (leaf cells
netlisted from xschem, levels above in hand-written SPICE), and those in
section 7 from the extracted layout of A1. Every figure names the bench or
deck that made it. Development decks were run outside the repository and are not
kept. A row that is still missed lists each recorded attempt in section 6.

2. A1, transimpedance headstage
===============================

The notes below come from development decks of A1 and from ``a1_loop``.

2.1 Loop gain read negative at low frequency
--------------------------------------------

The first ``a1_loop`` runs gave a negative real loop gain at low frequency at
tt, slow_cold and fast, with a correct operating point. A2's 200 kOhm input
load was returned to the vref node, which has a 10 Ohm source, and vc hangs off
vref through 100 Ohm. That closed a second loop (o1, load, vref, vc, A1) with
a gain above one once A1's open-loop gain passed 2e4, and the probe does not
break it. The load now returns to a source of its own at vref, as A2 returns
that current through its own output in the channel. The ``a3_loop`` and
``a4_loop`` benches met the same effect and use the same fix.

2.2 False operating point with pip at -5.3 kV
----------------------------------------------

Once the bottom current sinks were degenerated, an operating point without
internal nodesets converged to pip at -5.3 kV with almost no supply current,
the false solution that res_xhigh_po allows. The sinks had gone into triode at
the new bias and gmin stepping landed on the false branch. The fold nodes were
raised and the sinks widened to 48/6. The benches now converge with nodesets
on o1, pip and fb alone at every corner.

2.3 Flicker noise of the current sources
----------------------------------------

The first cut had 205 nV/rtHz at 1 kHz, about 1.9 pA rms at the input
against an allocation of 2.0 pA. Short top sources and bottom sinks with high
gm caused it. Long top sources with their own long diode, 10 kOhm degeneration
and a larger input pair brought it to 37 nV/rtHz at 1 kHz (0.73 pA rms at
tt). The NMOS cascodes then dominated because the sinks sat in triode with the
fold nodes at 0.22 V. A higher cascode bias puts the fold nodes near 0.7 V.

2.4 Offset
----------

With a 40 um2 input pair the offset sigma was 4.1 mV over 24 fixed-seed
samples, and 1.93 mV with a 288 um2 pair. The kit's 5 V PMOS threshold
mismatch and then the 0.35 um wide degeneration resistors were the causes.
The pair is now 144/2 and the degeneration resistors 2 um wide, which gives
1.07 mV. A systematic offset of -0.65 mV came from cascodes at unequal drain
voltages. 2 um cascodes and a narrower output NMOS brought it to -0.03 mV.

2.5 Headroom of the top sources
-------------------------------

After the degeneration was added, the top sources ran at 0.19 V of
drain-source voltage against a saturation voltage of 0.5 V. Top sources of
40/4 with 10 kOhm, an output PMOS of 40/0.5 and a weaker cascode diode fixed
it, and a wider left floating PMOS (24/1) kept the left cascode saturated at
slow. The steering device of the auxiliary NMOS pair took 0.8 uA at vc = vref
with its gate on the cascode bias. Its gate is now on ib, and the NMOS pair is
off at vref at every corner.

3. Shared op-amp, bias and A2
=============================

3.1 Flicker noise of the first op-amp
-------------------------------------

The first op-amp had 187 nV/rtHz at 1 kHz. The 1/f noise of the NMOS bottom
mirror and of the top sources dominated, and a 60/3 NMOS input device alone
gave 65 nV/rtHz. The bottom sinks are now resistors with long NMOS cascodes,
the top mirror is degenerated, the PMOS pair is 1000/4, and the handover to the
NMOS pair lies above vref, so only the PMOS pair works at 1.4 V. The noise is
12.1 nV/rtHz at 1 kHz at tt.

3.2 Offset step at the handover
-------------------------------

With resistor sinks the nominal step in offset at the handover was 2.3 mV. The
NMOS pair drew its current from the top mirror, so the mirror node moved 0.7 V
between the two modes, and the low output resistance of a resistor sink turned
that into a current. The NMOS pair's currents are now mirrored 1:3 into the
bottom nodes, and the nominal step is 2 to 4 uV.

3.3 Handover point at slow_cold
-------------------------------

The gate of the current switch was first set from the NMOS bias and moved by
about 0.2 V over the corners. At slow_cold the PMOS tail left saturation before
the switch took over, and the offset reached 785 mV at a 2.2 V input. The
switch gate is now referred to vdd through 40 kOhm and a PMOS diode, so the
handover follows the PMOS pair's ceiling (1.75 V at slow_cold, 2.30 V at fast).
A later probe of the op-amp as a follower found the handover spread over
1.46 to 1.82 V at slow_cold (1% to 90% of the NMOS pair's share), centred at
1.69 V.

3.4 Resistor mismatch and model bins
------------------------------------

Bottom resistors 0.35 um wide gave 1.1 mV of offset sigma. They are 2 um wide
now (0.30 mV for the PMOS pair alone). Devices of W = 1200 um and L = 24 um
have no bin in the kit's models (1000 um and 20 um at most), so the pairs are
1000/4 and 600/2.

3.5 Shared bias line
--------------------

Two op-amps on one bias output ran at half current. Every amplifier has its
own output of the bias cell (ib1 to ib4).

3.6 Loop bench of A2
--------------------

``a2_loop`` met the second loop through the vref source of section 2.1 with
A4's ladder as the load, and the fix is the same.

3.7 A2's inputs across the handover
-----------------------------------

A2's op-amp inputs sat at (o1 + vref) / 2, 0.8 to 2.0 V over full scale, so
at 3.0 V they crossed the handover and the two pairs' offset difference bent
the transfer curve. With the extracted A1 the mismatch rows of ``linearity``
were missed at slow and slow_cold (section 7.9). A 150 kOhm tap from each
input to vss now holds the inputs at 0.75 (o1 + vref) / 2, 0.6 to 1.5 V, and
equal taps leave the difference exact. The worst of the 30 fixed-seed samples
is now 0.0013% at tt, 0.0031% at slow and 0.0082% at slow_cold on the 5 MOhm
range (``signoff sim`` of ``linearity`` at each corner, extracted A1). The
taps raise A2's share of the input noise from 1.69 to 1.98 pA at tt and to
2.21 pA at slow (``noise``), and draw 3.5 uA from vref at zero signal.

3.8 Bandwidth of A2 with the taps
---------------------------------

The taps raise A2's noise gain from 2 to 2.67, and bw_500k at slow fell to
203.6 kHz against the 200 kHz row (``bandwidth``, extracted A1). The op-amp's
Miller capacitor was 12 units, far more than A2 needs at that noise gain. It
is now 9 units, shared by A2, A3 and A4, and bw_500k at slow is 239.3 kHz.
pm_a2 is 65.9 degrees at fast and pm_a3 stays above 110 degrees.

3.9 Offset with every mode set
------------------------------

With the compensation at code 24 the pipette offset sigma was 3.00 mV over
the 30 fixed-seed samples of ``offset`` at tt (vos_comp_mv), and 1.37 mV with
the compensation off. Each amplifier's offset was read inside the channel in
those samples, and a 1 mV source in series with one input at a time, without
mismatch, gave its gain to the pipette. These runs were made before A5 was
added. The table below gives both. A1's
offset reaches iout through A2 as a pipette current would, so the
compensation feeds it back and its gain rises from 1.0 to 1.7.

=========  ============  =========  ========  ==================
amplifier  input sigma   gain, off  gain, on  at the pipette, on
=========  ============  =========  ========  ==================
A1         1.05 mV       1.0        1.7       1.78 mV
A3         0.29 mV       2.0        3.8       1.08 mV
A4         0.29 mV       0          2.7       0.77 mV
A2         0.32 mV       0          1.7       0.55 mV
=========  ============  =========  ========  ==================

The remaining 0.97 mV is resistor mismatch. A2's ten resistors carry current
because the taps hold its inputs at 1.05 V, and their sensitivities give
0.81 mV of it. With every op-amp free of offset the same samples give
2.01 mV, so the 2.0 mV goal cannot be reached in the op-amp alone.

The op-amp's own offset was split in a follower deck at vref = 1.4 V (tt,
50 copies under each of 6 seeds, 300 samples), by Monte Carlo and by the
linear sensitivity to each device's threshold and each resistor's value.
Its sigma was 0.309 mV (0.298 mV linear), below the 0.36 mV that the offset
budget asks of each op-amp. The table below gives each matched group's share
and the Monte Carlo sigma with that group's area raised four times (the pair
by L = 16, the NMOS pair's mirrors by W, the others at constant W/L and
resistance).

===============================  =========  =====  ===============
group                            sigma, mV  share  area x4, mV
===============================  =========  =====  ===============
PMOS pair MI1, MI2               0.268      81%    0.223
sinks RF3, RF4                   0.106      13%    0.293
top mirror MF1, MF2              0.064      5%     0.301
NMOS cascodes MF5, MF6           0.039      2%     0.307
degeneration RF1, RF2            0.014      0.2%   with MF1, MF2
PMOS cascodes MF3, MF4           0.0003     0      0.309
NMOS pair and its mirrors        0          0      0.309
===============================  =========  =====  ===============

The pair's gate capacitance (5.3 pF on each input at tt) limits its growth,
because A2's and A4's summing nodes see it through their resistors. The
attempts below were each judged with ``signoff sim`` at the named corner on
a copy of the netlist, and with the follower deck for the offset. The
follower, sensitivity and in-channel probe decks were run outside the
repository and are not kept.

Attempt 1 widened the sinks to 4 um at the same 30.8 kOhm (4/378.3). The
follower gave 0.293 mV, and pm_a2 and pm_a4 at fast (65.8 and 61.5 degrees)
and bw_500k at slow (239.5 kHz) did not move. ``offset`` still gave 3.00 mV
with the compensation on.

Attempt 2 doubled the pair beside the 4 um sinks, as two 1000/4 devices a
side or as 1000/8. The follower offset fell to 0.208 and 0.216 mV (linear),
but ``a4_loop`` at fast fell to 49.2 and 47.5 degrees and ``a2_loop`` to 53.2
and 55.2 degrees.

Attempt 3 raised the nulling resistor RC1 1.7 times with the doubled pair,
which brought pm_a2 and pm_a4 at fast to 64.9 and 71.3 degrees. A3's lag
capacitors return its whole output at high frequency, and ``a3_loop`` at tt
then read -74.9 degrees, while ``offset`` showed the channel oscillating at
7 MHz with the compensation on. With a pair 1.5 times larger and RC1 1.3
times larger, pm_a3 at tt fell from 110 to 66.6 degrees. RC1 was left as it
was.

Attempt 4 kept the doubled pair and slowed the op-amp with 13 and 14 Miller
units. pm_a4 at fast reached 57.4 and 59.1 degrees, and bw_500k at slow
fell to 231.6 and 219.4 kHz.

Attempt 5 made each side of the pair two separate 750/4 devices, 1.5 times the old area with a mismatch draw for each, beside
the 4 um sinks and 11 Miller units. The follower gives 0.238 mV over the
300 samples (0.236 mV linear). Ten Miller units gave 56.8 degrees for pm_a4
at fast. The change adds 8,070 um2 of summed device area to each op-amp
(gate, poly and MIM), from 26,570 to 34,640 um2. The table below compares the
figures before and after, each from one ``signoff sim`` bench at one corner
or from the follower deck.

=============================  =====================  =========  ======  ======
figure                         source                 corner     before  after
=============================  =====================  =========  ======  ======
follower offset sigma, mV      follower, 300 samples  tt         0.309   0.238
vos_mv sigma, mV               offset, 30 samples     tt         1.37    1.14
vos_comp_mv sigma, mV          offset, 30 samples     tt         3.00    2.15
input noise at 1 kHz, nV/rtHz  follower               tt         12.1    11.1
in_rms_pa                      noise                  slow       6.82    6.82
pm_a2, deg                     a2_loop                tt         69.6    69.7
pm_a2, deg                     a2_loop                slow       73.5    73.3
pm_a2, deg                     a2_loop                slow_cold  72.1    72.4
pm_a2, deg                     a2_loop                fast       65.9    66.0
pm_a3, deg                     a3_loop                tt         110.3   113.1
pm_a3, deg                     a3_loop                slow       112.8   114.7
pm_a3, deg                     a3_loop                slow_cold  105.9   104.8
pm_a3, deg                     a3_loop                fast       114.8   118.7
pm_a4, deg                     a4_loop                tt         68.0    64.8
pm_a4, deg                     a4_loop                slow       71.6    68.1
pm_a4, deg                     a4_loop                slow_cold  76.3    72.9
pm_a4, deg                     a4_loop                fast       61.5    59.0
bw_500k, kHz                   bandwidth              slow       239.3   238.1
power, mW                      power                  tt         1.347   1.347
op-amp supply, uA              a2_loop                tt         82.55   82.57
nl_5m_pct, worst               linearity, 30 samples  slow_cold  0.0083  0.0083
nl_500k_pct, worst             linearity, 30 samples  slow_cold  0.0084  0.0081
comp_overshoot, %              comp_step              slow       6.49    7.28
comp_overshoot, %              comp_step              slow_cold  5.90    6.51
comp_tau, us                   comp_step              slow       48.1    48.7
=============================  =====================  =========  ======  ======

The two added instances move the mismatch draws of every device netlisted
after them, so ``offset`` now holds new samples of A2's, A3's and A4's
devices and resistors, while A1's are unchanged. In the new samples the
op-amps give 0.42, 1.09 and 0.64 mV at the pipette (A2, A3, A4) and the
resistors 0.85 mV, and most of the fall from 3.00 to 2.15 mV is the new
draw. Scaled by the follower's 0.77, the op-amps in the old samples would
give about 2.7 mV. From the gains and the sigmas over many samples, the
figure falls from about 2.5 to about 2.3 mV. The slower A2 and A4 add 0.6
to 0.8 points of overshoot to the compensated step. In the follower at
3.0 V and slow_cold the handover moves 20 mV up (1% of the tail steered at
1.478 V, half at 1.708 V and 90% at 1.826 V, from 1.458, 1.688 and
1.807 V), and the nominal offset stays
within 14.9 to 20.0 uV from 0.7 to 2.1 V. A pipette offset of 2.0 mV needs
A1's offset or the mismatch of A2's resistors lowered as well.

Attempt 5 was not kept. Over many samples it lowers the figure by about
0.2 mV, while it adds 8,070 um2 to each of the four op-amps (more than A1's
whole layout in all), takes 2.5 to 3.5 degrees from A4's margin and adds
overshoot at slow. The op-amp already meets its 0.36 mV budget, and the 2.0 mV
goal lies below the 2.01 mV that the same samples give with ideal op-amps,
because A1's offset reaches the pipette 1.7 times with the compensation on
and A2's resistors add 0.81 mV. The op-amp stays as it was, and the goal is
listed in ``signoff/pending`` with the figure of the sign-off run. Lowering
A1's offset, which is drawn with its layout, is the step that can reach it.

4. DAC and A4
=============

4.1 Ladder top left open
------------------------

The first mdac schematic had the vin pin and the ladder's top tap as two
labels, so vin drove nothing. It was seen in the netlist before any run. The
top tap is now the vin net itself.

4.2 Phase margin at code 0
--------------------------

A4's phase margin at code 0 was 54.2 degrees at tt and 49.6 degrees at fast.
At code 0 the feedback factor is one, and Rfb with about 0.4 pF of switch and
wire capacitance at the summing node makes a pole near 2 MHz. A 0.3 pF MIM
across Rfb was chosen from a sweep of 0, 0.1, 0.2, 0.3 and 0.5 pF (54.2,
60.4, 66.1, 71.4 and 81.0 degrees at tt). ``a4_loop`` now gives 62.5 degrees
or more.

4.3 Phase margin with the faster op-amp
---------------------------------------

With the op-amp's Miller capacitor at 9 units, ``a4_loop`` gave 54.6 degrees
at fast and 60.2 degrees at tt at code 0. Cfb is now 0.5 pF, which gives 61.5
and 68.0 degrees.

4.4 Records refused by the margin measurement
---------------------------------------------

The op-amp's dominant pole lies near 10 Hz, so at 10 Hz the loop gain had
already turned by 68 degrees and the margin measurement refused the record as
not negative feedback. The loop benches sweep from 0.1 Hz.

5. Channel and benches
======================

5.1 Test resistors latched the compensation loop
------------------------------------------------

The first ``function`` run railed A1 as soon as code 24 was set on the
5 MOhm range, with vc at 2.1 V and pip at 1.55 V. The test current sources
were resistors (5 MOhm and 500 kOhm) returned to the bath, so pip saw 455 kOhm
to the bath and the positive loop had a DC gain of 3 MOhm / 455 kOhm = 6.6.
The test currents now come from current sources with 1 GOhm in parallel, and
the overload current flows through 2.4 MOhm only while a bench switch closes
it.

5.2 Latched operating point at code 24
--------------------------------------

One of 30 mismatch samples of ``offset`` gave -229 mV at code 24. The
operating point had found the latched state of the positive loop, which is
also a DC solution. The compensated figures are now taken in a transient that
starts from code 0, as the channel does after power-up, and the step bench
measures Rcomp with the electrode alone at pip, where no DC path closes the
positive loop.

5.3 Fraction switch with one well
---------------------------------

The fraction switch is two PMOS in series with their wells on the common node.
The case that this avoids was run once, with ``function`` at tt and a single
120/0.5 device whose well is on the summing node. At range 0 and code 63 the
open switch's far side follows frac, which moves 1.18 V from vref at full
scale. With iout at vref - 1.2 V the junction to the well conducted and the
pipette moved 176 mV from the command. The series pair holds it to 0.25 mV
(``function`` at tt, the same sequence).

5.4 Slow recovery after the overload
------------------------------------

The first sign-off run missed function_clamp at slow with 2.47 mV, measured
800 us after the overload current was removed. A1 had recovered, but the
membrane charged during the overload relaxes through R_m with a time constant
near 2 ms, and with the compensation on the pipette follows Rcomp times that
current. A development run gave 0.12 mV at 2.5 ms. The overload now ends
1.9 ms before the last window, and the figure is 0.27 mV at slow.

5.5 Run time of the DC sweep
----------------------------

Every point of the linearity sweep falls back to gmin or source stepping in
the compatibility mode that the sign-off uses, whatever the iteration limits
and shunt conductance (25 points took 140 s at tt). The sweep keeps to 13
points a range. The mismatch rows of the linearity bench take 30 samples at tt,
slow and slow_cold, which adds about five minutes to the sign-off run. The
sweep was later replaced by a transient staircase (section 10.5).

5.6 False operating points in the linearity sweep
-------------------------------------------------

With A2's taps in place, 2 of 30 fixed-seed samples of ``linearity`` at
slow_cold in a review run landed one sweep point on Rf's false solution (pip
at -5.27 kV), which read 183% and 200%. A point that falls back to gmin or
source stepping can reach that solution, and the bench checked only the
operating point before the sweep. Every point is now checked (pip within
10 mV of vref). A sweep with a bad point is run again from the other end,
where each point starts from other neighbours, and the bench fails if that
sweep fails the check too. The sweep also ended one step early in some
samples (section 7.9), because the stop value fell a rounding error short of
the last point. It now stops half a step beyond it, and the bench fails
unless it has 13 points. The staircase of section 10.5 keeps the check of the
pipette at every level.

5.7 Noise at the worst lag code
-------------------------------

The lag filters the noise at vc before it reaches the pipette through the
electrode, so the noise row is worst at lag code 0 (6.82 pA at slow against
6.58 pA at code 63 in a review run). ``noise`` runs at lag code 0, and gives
6.42 pA at tt and 6.82 pA at slow on the extracted A1.

5.8 One ngspice process per corner
----------------------------------

The six-bit lag search and the rows of the step bench would need more than a
hundred channel transients a corner if every code were run as a deck of its
own. ``comp_step`` drives ngspice in pipe mode (``ngspice -p``) from Python
instead, with one process for the Rcomp measurement and one for the lag
search and every step. The netlist and models are read once, and each trial
is an ``alterparam``, a ``reset`` and an analysis. Each batch of commands
ends with the echo of a marker, the output up to the marker is checked for
errors, and every record is deleted before the run that writes it, so a
figure cannot come from an earlier trial. libngspice would allow the same,
but pipe mode runs the same executable, start-up file and compatibility mode
as the plain decks. A search transient takes about 3 s at slow, and the
search needs 2 to 6 of them. ``comp_step`` took 52 to 72 s a corner
(``signoff sim``, two or three corners at once on a shared machine). At slow
it took 59.5 s, against 58.2 s for the first build's bench run beside it,
which searched 8 codes and ran neither the drift case nor the wide electrode.
``a3_loop`` takes 43 to 49 s a corner for its 64 codes.

5.9 Search records refused as moving against the step
-----------------------------------------------------

The first runs of the new ``comp_step`` on the schematics failed at tt,
slow_cold and fast in the search for the 10 pF electrode, with "the record
moves against the command step" at its first code (34, 23 and 51). At that lag
the loop rang before the step, so the first swing past the hysteresis could
have either sign. The settling decision now looks at the 20 us before the step.
A record that swings there is counted from that point and is unsettled, and
only a quiet record is held to the sign of the command, so a swapped sign still
fails the bench. At fast the search of the specification's cell then counted 3
reversals at code 18, where it had counted 2, because the loop still rang by
about 1 mV before the step, and it took code 20.

5.10 A3's lag above R3f times Clag
---------------------------------

The lag that ``comp_step`` measures at tt is 12.32 us at code 0 and 51.08 us
at code 63, 2.6% above R3f times Clag from the kit's values (12.01 and
49.83 us). About 0.1 us of it comes from A3's finite bandwidth at the 10 kHz
probe (12.23 us at 1 kHz in a development deck). The step is 0.615 us at tt,
0.81 us at slow and 0.46 us at fast.

5.11 The model's step beyond A1's rails
---------------------------------------

The first run of ``comp_region`` took 10 MOhm at 75% (comp code 52, lag code
28) as its edge point at slow, where the model gave a tau of 69.1 us and 3.0%
of overshoot. The transistors gave 66.1 us and 15.5%, with A1 at a rail for
26.0 us. At slow_cold the same point (lag code 30) overshot by 22.4% with
45.5 us at a rail. The model has no rails, and its A1 output fell to 0.11 V at
slow. The map now refuses a code whose A1 output in the model comes within
0.15 V of a rail, the rail margin of ``comp_step``.

6. Rows and attempts
====================

6.1 Compensated step
--------------------

The compensated step was missed at first at slow and slow_cold. The attempts
below were run with ``comp_step`` on the schematics, one corner at a time.

Attempt 1 followed the plan. The lag ran from 12.4 to 32.7 us in linear steps
of 2.9 us, and the lag search took the smallest settled code plus one. It
chose lag codes 3, 2, 2 and 5 at tt, slow, slow_cold and fast, and the
overshoot was 9.8, 14.5, 13.4 and 6.6%. One code is 3.7 us at slow, wider
than the window between the first settled lag and 10% of overshoot.

Attempts 2 and 3 ran the step bench's own functions outside the sign-off, at
fixed codes and without the compatibility mode that the sign-off sets, and
compare against baseline runs made the same way.

Attempt 2 raised Cf from 0.2 to 0.6 pF, to move the stability edge down by
Rf Cf. The overshoot at tt and lag code 2 rose from 4.0 to 12.3%, so it was
dropped.

Attempt 3 lowered Cf to 0.1 pF. At slow the overshoot fell from 10.4 to 8.1%
at lag code 1 and from 14.5 to 13.1% at code 2, but A1's phase margin on the
5 MOhm range fell from 75 to 79 degrees to 54 to 63 degrees, so it was
dropped.

Attempt 4 changed the plan, after a review recorded in design_review.rst. The
lag runs from 12.4 to 25.0 us in steps of 1.8 us, and the search takes the
smallest code whose pipette has settled, with no added code. The step bench
then chose lag codes 3, 1, 1 and 5, with tau of 46.8, 50.1, 46.8 and 39.0 us
and overshoot of 2.9, 7.7, 5.2 and 0.0% at tt, slow, slow_cold and fast.

Attempt 5 follows the revised plan. The lag has six bits, and the search
takes the first code that settles with the cell's admittance raised by 5%, by
bisection from the code whose measured lag is nearest Rcomp * C. R3f, R3a and
R3b stay at 400, 400 and 250 kOhm, because their noise at vc reaches the
pipette through the electrode. The lag capacitors are units of 27.25 um
single MIM (1.50 pF at tt), 20 fixed and 1 to 32 switched, with their metal3
plates on A3's output. Each bit's switch is the PMOS pair of the fraction
switch at 2 um of width a unit (2/0.5 to 64/0.5), so Ron * C is 50 ns for every
bit at 3.0 V slow_cold. The table below gives the lag from R3f * Clag at tt
and as ``comp_step`` measures it at each corner.

=================  ==========  ==========  ==========  ==========  ===
Lag                R3f * Clag  tt          slow        slow_cold   fast
=================  ==========  ==========  ==========  ==========  ==========
code 0 (us)        12.01       12.32       16.02       15.36       9.26
code 63 (us)       49.83       51.08       67.01       63.98       38.14
step (us)          0.60        0.615       0.81        0.77        0.46
=================  ==========  ==========  ==========  ==========  ==========

``comp_step`` then gave the figures below on the schematics (``signoff sim`` at
each corner). Drift is the trimmed channel with 0.25 pF more at pip, and wide
is the specification's cell behind a 10 pF electrode, trimmed by the same
search.

==========================  ========  ========  ==========  ========
Figure                      tt        slow      slow_cold   fast
==========================  ========  ========  ==========  ========
comp code                   24        21        21          28
Rcomp (MOhm)                2.994     3.013     3.013       2.969
lag code                    10        3         4           20
tau (us)                    47.7      48.7      48.0        47.4
overshoot (%)               3.7       6.8       6.1         1.8
tau, drift (us)             44.9      46.1      45.4        44.5
overshoot, drift (%)        1.3       5.3       4.4         0.0
lag code, wide              37        23        25          55
tau, wide (us)              53.1      52.6      52.3        51.4
overshoot, wide (%)         9.6       14.8      13.4        5.5
reversals, wide             2         2         2           2
A1 at its rail (us)         0         0         0           0
search trials               4 and 4   2 and 4   2 and 4     4 and 6
==========================  ========  ========  ==========  ========

A1's rail time is zero in the nominal, drift and wide runs at every corner.
The scan of every code (``make lag_scan``, written to lag_scan.rst) shows the
window between the first code that settles with the margin and the last
within 10% of overshoot: codes 10 to 15 at tt, 3 to 5 at slow, 4 to 6 at
slow_cold and 20 to 30 at fast. Below the margin's code the nominal cell
settles for one to four codes more (codes 16 to 19 at fast), which is the
margin. The 0.25 pF at pip lowers tau and overshoot of the membrane at every
corner. The noise row moved from 6.282 to 6.280 pA at tt and from 6.589 to
6.586 pA at slow (``noise``, lag code 10 in place of the first build's code 3).
A3's phase margin over all 64 codes is 120.4, 122.8, 115.5 and 125.2 degrees
at tt, slow, slow_cold and fast (``a3_loop``), against 113 and 108 degrees at
tt and slow_cold with the first build's 8 codes.

6.2 Wide electrode
------------------

The row comp_wide_ringing first counted the pipette's reversals over the whole
500 us after each step, and ``comp_step`` on the schematics missed it at slow
with 3. There the trimmed wide cell (lag code 23) sends the pipette to +286 mV,
back to -34 mV and up to +35 mV 220 us after the step before it settles at +20
mV. The membrane reaches +34.9 mV (14.8% of overshoot), falls to +16.6 mV and
returns to +21.3 mV. The swings have a period near 150 us and fall to a quarter
or less each half period. The ringing of an unsettled code (lag code 8 in the
search at tt) has a period near 105 us. The row now applies the search's own
rule, at most 2 reversals of more than 5% of the step within 200 us of each
step, and gives 2 at every corner. The third swing at slow is the decay of a
damped response, which falls to a quarter each half period and is settled
within 300 us of the step, with A1 off its rails. The overshoot of the 10 pF
electrode has no row, and the datasheet states it.

A review run then showed that settling is not monotonic in the lag code for
the 10 pF electrode. At slow codes 18 and 19 ring, 20 settles, 21 and 22
ring, and every code from 23 settles, so a bisection could return code 20,
which overshoots by 20.8% with A1 at its rail for 35 us. The search now takes
a code only when the next two codes settle too, and it searches on above any
of them that rings. It chose codes 23 and 25 for the 10 pF electrode at slow
and slow_cold, in four and five trials.

7. A1 layout
============

A1 and its feedback network are drawn by ``layout/a1.tcl`` from the kit's
device generators. PMOS devices stand above one channel of metal2 tracks and
NMOS devices hang below it, with the input pair in one row of drain stripes
A B B A A B B A and a dummy finger at each end, and the top sources, cascodes
and sinks as ABBA quads. The notes below come from ``make layout`` (Magic's
full rules in the script), ``signoff extract signoff/a1.toml a1`` and
``signoff run signoff/a1.toml --only drc,lvs``.

7.1 Devices off their placement
-------------------------------

The generator centres a MOS on its bounding box. With gate contacts on one
side only, the channel sat 0.18 um (PMOS) and 0.155 um (NMOS) away from the
point it was placed at, so the script's gate bars overlapped the gate pads by
a sliver and Magic reported 20 metal1 spacing errors there. The placement now
adds the offset.

7.2 Paint over the contacts of device cells
-------------------------------------------

li and mcon painted in the top cell over a resistor's end contact left li
pieces below the minimum area, and Magic refused li that partly overlapped a
contact inside a device cell. Flattening the top cell removed both errors,
but its GDS lacked the implant of the two large snakes, so the hierarchy
stays. li is painted exactly over
each end contact of a snake, and a straight resistor is reached through the
metal1 that the generator draws on it.

7.3 Poly resistors extracted as res_generic_po
----------------------------------------------

The first LVS run found every poly resistor as res_generic_po. A GDS written
in the Magic run that ran the generators held no rpm or urpm layer, so
nothing marked the poly as a high-value resistor. Written after every cell is
read back from disk, the GDS has both layers, and the script now does that.

7.4 Latch-up distance in the input pair
---------------------------------------

Magic's full rules found p-diffusion more than 15 um from an n-tap (LU.3) in
the 18 um fingers of the input pair, whose only tap strip ran above the
gates. Every n-well now has a second strip below its devices, joined to the
first at the well's tie.

7.5 Metal2 notches on the tracks and contacts at the ring corners
-----------------------------------------------------------------

A metal1 drop from a PMOS and a metal3 rise from an NMOS landed side by side
on one track, and their via pads, taller than the 0.3 um track, left a notch
of 0.04 um. The tracks are 0.4 um wide now, which covers the pads. The
contact rows of the substrate ring crossed at its corners (licon.2, mcon.2)
and now stop 0.5 um short of them.

7.6 Resistor lengths after extraction
-------------------------------------

The bends of a snake change its extracted length, by an amount that depends
on the width and on the length of a segment. Rf as 16 segments of 41.91 um
extracted as 673.71 um, and the 2 um wide resistors as 6 segments of 10.27 um
as 55.22 um. Each segment length was set from a few extractions, and the
schematic takes Rf's extracted length. The table below gives the result.

==============  ============  ========  ===============  ==============  ===========
resistor        model         segments  segment, um      extracted l     schematic L
==============  ============  ========  ===============  ==============  ===========
XR_f            res_xhigh_po  32        21.04            678.51          678.51
XR_500k         res_high_po   32        17.307           556.43          556.5
XR_top_l, _r    res_high_po   6         10.965           60.095          60
XR_sink_l, _r   res_high_po   6         10.965           60.095          60
XR_top_bias     res_high_po   6         9.65             59.0            59
XR_zero_p, _n   res_high_po   1         5                5.0             5
==============  ============  ========  ===============  ==============  ===========

7.7 Fixed-width names of the 0.35 um resistors
----------------------------------------------

Extraction names Rf, the 500 kOhm branch and the zero resistors by their
fixed-width variants (res_xhigh_po_0p35, res_high_po_0p35). A development
deck on the kit's own ngspice library gave 3.88 MOhm for Rf under that name
against 5.01 MOhm for the generic model, and the schematic was first moved to
the variants with longer resistors. The sign-off's model set defines the
variants as the generic models at w = 0.35 um, and ``noise`` at tt measures
Rf as 5.0007 MOhm from the extracted A1, so the schematic keeps the generic
models at their original lengths.

7.8 Figures from the extracted A1
---------------------------------

``signoff run signoff/a1.toml`` signs A1 off alone, biased by a 5 uA bench
source in place of the bias cell, with A2's input as two 100 kOhm kit
resistors and A3's output as a 100 Ohm kit resistor. It passed DRC (KLayout
deck and Magic's full rules, no error), LVS, and both rows. The area is
24,958 um2. The table below gives A1's loop phase margin from that run.
A2's taps (section 3.7) were added to this load later, and ``signoff sim``
of the same bench at tt then gave 77.84 and 69.80 degrees.

==============  ======  ======  =========  ======
figure          tt      slow    slow_cold  fast
==============  ======  ======  =========  ======
pm_5m, deg      77.86   79.29   79.34      75.92
pm_500k, deg    69.84   71.16   69.46      68.91
==============  ======  ======  =========  ======

The channel figures below come from ``signoff sim signoff/hauclamp.toml``,
one bench at one corner. The schematic column is the revision before the
layout, with the wiring estimates and the old loads of ``a1_loop`` (an ideal
200 kOhm and 1 pF for A2's input, 100 Ohm for A3's output), and its step
figures come from that revision's sign-off run. The last column simulates
the extracted A1.

=====================  =========  =========  ==========  ==========
figure                 corner     schematic  extracted   row
=====================  =========  =========  ==========  ==========
a1_loop pm_5m, deg     tt         77.19      77.88       45 or more
a1_loop pm_500k, deg   tt         70.33      69.81       45 or more
bw_5m, kHz             tt         190.1      174.4       30 or more
bw_500k, kHz           tt         337        320.2       200 or more
bw_5m, kHz             slow       136.7      128.1       30 or more
bw_500k, kHz           slow       250.7      240.4       200 or more
noise, pA rms          tt         6.282      6.281       12 or less
noise, pA rms          slow       6.589      6.589       12 or less
comp_tau, us           slow       50.1       50.07       70 or less
comp_overshoot, %      slow       7.7        7.96        10 or less
=====================  =========  =========  ==========  ==========

The 5 MOhm bandwidth falls by 6 to 8%, near the 5% that the 10 fF of wiring
from pip to fb adds to Cf. ``pip_load`` gives the capacitance at pip from the
extracted netlist. It is 73.55 fF in
all, against an allowance of 500 fF, as the table below lists by net.

=================  ======
net                fF
=================  ======
tail               18.70
fold_l             10.83
fb                 10.02
vss                8.60
switch_well        8.39
vc                 3.74
switch_gate        3.71
top_l              3.35
branch_500k        2.75
tail_n             1.49
top_r              1.39
fold_r             0.58
steer              0.002
total              73.55
=================  ======

Rf's r1 terminal is on pip in the extracted netlist (``rf_r1_on_pip`` = 1).

7.9 Mismatch rows of the linearity bench
----------------------------------------

``linearity`` on the extracted A1 misses the project rows nl_5m_mismatch
and nl_500k_mismatch at slow and slow_cold, and meets them at tt. The table
below gives the worst of the 30 fixed-seed samples, each from one run of
``signoff sim signoff/hauclamp.toml linearity``. The schematic run at slow
was made on the same revision with A1's layout key removed.

=========  ===========  =============  ================
corner     A1           nl_5m_pct      nl_500k_pct
=========  ===========  =============  ================
slow       schematic    0.0871         0.0931
slow       extracted    0.1189         0.1248
slow_cold  extracted    0.1171         0.1176
tt         extracted    0.0375         0.0382
=========  ===========  =============  ================

At slow the largest error of each sample in the two runs is uncorrelated
(correlation coefficient 0.09), so the extracted A1, which has 110 devices
in place of 48, turns the fixed seeds into new samples. In both runs every
sample's error bends at the same output level, near 2.0 V at iout, where A2's
input passes from one pair to the other (section 3.7). Two of
the 30 new samples at slow end beyond 1.2 mV (1.43 and 1.21 mV), as 3 of 30
samples of A2 alone did in the development deck behind the pending row
a2_mismatch_slow. The bend points to A2's handover rather than to A1, so
A1's layout was left as it is. A2's taps (section 3.7) then took the handover
out of A2's sweep, and the rows are met at every corner. The sweep also ends
one step early in some samples (12 points in place of 13), which shortens
the endpoint fit. This was seen in both runs and is not mended here.

8. Crossings
============

Each bench of the channel was run once outside CI at the crossings of the
specification's ranges, without mismatch samples, on the extracted A1. The
corners are defined in ``benches/records.toml``: fast_hot_low is ff at 3.0 V
and 70 C with res and cap low, slow_passives_low is ss at 3.0 V and 70 C
with res and cap low, and fast_passives_high is ff at 3.6 V and 0 C with res
and cap high. Slow and cold (ss at 3.0 V and 0 C with res and cap high) is
the sign-off corner slow_cold, which CI runs. The command was
``make crossings``, which took 4 minutes on 8 cores, and the table below is
what it printed. Rows that the specification sets at the typical corner
alone read "only tt".

====================  =======  ============  =================  ==================
Row                   Limit    fast_hot_low  slow_passives_low  fast_passives_high
====================  =======  ============  =================  ==================
bw_500k               min 200  417.8         448                231.2
bw_5m                 min 30   286.3         290                116.7
comp_drift_overshoot  max 10   0.0006058     1.865e-06          5.052
comp_drift_tau        max 70   43.6          43.99              46.37
comp_overshoot        max 10   1.334         1.561              6.698
comp_tau              max 70   46.6          46.96              48.91
comp_wide_rail        max 0    0             0                  0
comp_wide_ringing     max 2    2             2                  2
function              max 25   23.4          23.4               22.74
function_clamp        max 2    0.204         0.227              0.162
function_typical      max 2    only tt       only tt            only tt
nl_500k               max 0.1  0.00196       0.001141           0.000492
nl_5m                 max 0.1  0.002107      0.001593           0.0007767
noise_5m              max 12   7.822         7.813              5.544
noise_5m_stretch      max 8    7.822         7.813              5.544
pip_load              max 500  73.55         73.55              73.55
pm_500k               min 45   70.14         70.91              66.06
pm_5m                 min 45   74.84         75.05              78.36
pm_a2                 min 45   67.43         66.43              71.76
pm_a3                 min 45   125.9         127.5              76.86
pm_a4                 min 45   55.71         52.84              84.52
power                 max 3    only tt       only tt            only tt
rf_orientation        min 1    1             1                  1
====================  =======  ============  =================  ==================

Every row is met at the three crossings. The tightest figures are the gain
error at ff and 70 C (23.4% against 25%, Rf 15% low in sheet resistance and
10% low in temperature), the noise at 3.0 V and 70 C with res low (7.82 pA,
under the 8 pA stretch row), A4's margin with ss devices and fast passives
(52.8 degrees) and bw_500k with ff devices and slow passives (231 kHz). At
fast_hot_low the step bench trims the 10 pF electrode at lag code 53 of 63,
where the fast sign-off corner needs code 55. No block stopped working, so no
crossing was added as a row.

A5 came later, and its two benches were run once at the same crossings
(``signoff sim benches/records.toml a5_loop leak`` at each crossing, no
mismatch samples). The table below is what ``doc/write_crossings.py``
printed for them. Every row is met, and A5's margin is smallest with ss
devices and fast passives (53.1 degrees), as A4's is.

==============  =========  ============  =================  ==================
Row             Limit      fast_hot_low  slow_passives_low  fast_passives_high
==============  =========  ============  =================  ==================
leak_inl        max 1      0.0164        0.01827            0.01351
leak_monotonic  min -0.5   -0.0178       -0.02326           -0.01413
leak_residual   max 0.625  0.2935        0.2939             0.2281
pm_a5           min 45     55.99         53.11              84.83
==============  =========  ============  =================  ==================

9. Behavioural model
====================

The model (``model/channel.py``) and its sign-off bench ``model``
(``benches/model_fit.py``) were developed with ``signoff sim`` at the four
corners on the extracted A1. The figures below come from those runs.

9.1 Noise of vc referred through Rf
-----------------------------------

The first model referred vc's noise to the input through the same admittance
as A1's own noise, Rf || Cf together with the capacitance at pip. It gave
6.81 pA at tt against 6.42 pA on the transistors (6.0%), with vc's share at
2.93 pA. vc moves o1 and pip alike, and A2 subtracts vc from o1, so Rf carries
none of vc's noise and only the capacitance at pip turns it into current.
With that path the share is 1.89 pA and the model gives 6.429 pA against
6.425 pA. A test with a 100 kOhm Rf now holds the path, because the wrong one
would add 40 pA there.

9.2 Step compared on different values of Rf
-------------------------------------------

With Rf at its true value for the corner's temperature, the model chose code
24 at slow, where the step bench on the transistors chooses 21, and the
transistors overshot by 51% at the model's code. ngspice runs Rf without its
temperature coefficient, which makes the simulated Rf 12.7% higher than the
true one at slow. The bench now gives the model the Rf that the transistors
simulate for the step comparison, and keeps the true Rf for the gain error and
the noise. The model's trim then matches the step bench's codes (24 at tt, 21
at slow and slow_cold, 28 at fast), with taus within 0.6 us of the
transistors' and overshoots within 0.4 points.

9.3 State update by eigenvectors
--------------------------------

The state update was first taken from the eigenvectors of the state matrix.
At code 0, A2's and A4's poles coincide and the fraction state is decoupled,
so the eigenvector matrix became singular and the update was refused. The
update is now the exponential of the augmented matrix, by scaling, a Taylor
series and squaring, which does not depend on the eigenvectors.

9.4 Planted fault of the model
------------------------------

The model's fault must be a slip in a block whose parameters the model takes,
caught by a row on a model figure. The first candidate was A1's input pair
drawn with the per-finger width typed as its total (W = 18 um in place of
144 um, nf = 8). It raised A1's input noise by about 3.3 times at 10 Hz (831
against 249 nV/rtHz at tt, in a development deck of A1 alone). The model
bench on that layout gave an A1 share of 2.22 pA at slow against the
model_a1_noise row's 2.0 pA (``signoff sim signoff/hauclamp.toml model
--corner slow`` on a patched copy; the other corners were not run), so it
would be caught at slow by 11% only. The planted fault is therefore the pair
with its finger width and length swapped (2/18 in place of 18/2), an
argument-order slip in the layout script with the schematic changed to match.
It keeps the gate area but drops the pair's transconductance and pushes its
tail close to vdd. The model's A1 share then reads 4.13 to 5.13 pA over the
four corners (``signoff run signoff/hauclamp.toml --only faults``), while the
unfaulted A1 gives 0.59 to 0.76 pA.

10. Leak subtraction
====================

A5 is a second instance of A4's circuit (``a4.spice``, the mdac with its
op-amp and Rfb), driven from vc and biased from a fifth output of the bias
cell. A2 takes its output through Rw, five of A2's 100 kOhm units in series,
and a matched Rw from vref to the inverting input keeps the gains from o1 and
vc equal. The figures below come from ``signoff sim signoff/hauclamp.toml``,
one bench at one corner, on the extracted A1 and the other blocks'
schematics.

The sign, the balance and the step were checked first. In ``function`` at tt
iout keeps +500.5 pA when code 16 is set at a -50 mV hold, against
0.2 * 16 / 64 * 50 mV / 5 MOhm = 500 pA, with the sign that cancels the
seal's -0.5 nA. A gain from vc that differed from the gain from o1 by a share
e would read as e / Rf of extra conductance in the leak search, and the
search reads the seal as 10.00 nS at every corner.

10.1 The leak sweep by operating points
---------------------------------------

The first ``leak`` bench stepped through the 64 codes with an
``alterparam``, a ``reset`` and an operating point each, and took 4 min 30 s
at tt. A reset re-reads the circuit (about 4 s), and each operating point of
the channel needs about 2 s of gmin stepping. The codes now count up in one
transient of 8 us a code, with the bits driven by PWL sources, and iout is
averaged over the last 3 us of each code. The bench fails if iout still
moves by more than 0.05 step between the two halves of that window. The run
took 53 s at tt, and the smallest DNL was -0.017 step against -0.026 step
from the operating points. At slow iout still moved by 0.028 step within the
window, so each code now lasts 10 us.

10.2 Transimpedance refused by its own check
--------------------------------------------

The transimpedance of the leak bench first checked A1's operating point with
the 20 nA test current flowing, and read o1 99 mV from vc, which is the
current through Rf. Only the point without the test current is checked now.

10.3 Bandwidth with Rw
----------------------

Rw and its match raise A2's noise gain from 2.67 to 2.87, which slows A2.
bw_500k at slow fell from 239.3 to 230.7 kHz (``bandwidth``), and pm_a2 at
tt rose from 69.6 to 72.2 degrees (``a2_loop``). The noise at tt rose from
6.42 to 6.45 pA, with A2's share from 1.98 to 2.07 pA (``noise``).

10.4 Lag code of the function bench
-----------------------------------

``function`` ran at lag code 10 at every corner, which lies below the codes
that settle at slow_cold (doc/lag_scan.rst), so the channel rang for about
200 us after the overload there. Every code from 20 up settles at the four
corners, and the bench now runs at code 24 (26.4 us nominal). The clamp
error after the overload is 0.248, 0.294, 0.258 and 0.216 mV at tt, slow,
slow_cold and fast.

The bench also holds the pipette at -50 mV from the start, so that the cell
is settled when the leak code is set at 300 us. A hold that began at 260 us,
as the first command step did, leaves the membrane current decaying by about
60 pA/us when the code is set, against a leak step of 500 pA. iout keeps a
step of 500.5 pA at tt and 436 pA at slow, where the simulated Rf is 15%
higher, against 0.2 * 16 / 64 * 50 mV / Rf.

10.5 Run time of the linearity bench
------------------------------------

With A5 in place a whole ``signoff run signoff/hauclamp.toml`` took 48.8 min
on 8 cores shared with other simulations, and the 94 runs of ``linearity``
(four corners and 30 mismatch samples at tt, slow and slow_cold) took 78% of
its simulation time. In the compatibility mode that the sign-off uses, every
point of a DC sweep starts again from gmin stepping. A follower of the
op-amp swept over 15 points needed 9,825 Newton iterations in that mode
against 421 without it, and neither the iteration limits, gmin stepping
options nor nodesets from a previous solution brought it below 6,900. A
linearity run took 77 s at slow on an idle core, 53 s of it in the two DC
sweeps.

Each range is now one transient staircase of 13 levels, 30 us each with
1 us edges, averaged over the last 10 us of each level. The transient
continues from each level to the next, so it needs no gmin stepping, and the
run takes 22.5 s at tt. The cell's membrane follows the pipette with a time
constant of 154 us, which left a drift of up to 180 uV across a staircase in
a trial, so the pipette carries the electrode and the seal alone. Both loads
are linear, and the endpoint fit leaves them out. The off NMOS pair of A2's op-amp and the well of A1's range
switch still settle slowly, by 0.75 uV within a level at tt. The bench fails
if iout moves by more than 20 uV between the halves of any level's window,
checks the pipette at every level, and reads the same 13 points a range. The
30 fixed-seed samples at slow_cold (``signoff sim ... linearity --corner
slow_cold --samples 30``) agree with the DC sweeps of the sign-off run above
sample by sample within 0.0006% of 1.2 V (correlation 0.997 on the 5 MOhm
range and 0.999 on the 500 kOhm range), with the same worst sample at
0.0155% and 0.0152% against 0.0155% and 0.0154%. ``.ci/run`` on a clean
clone then took 16.5 min on the same 8 cores, while one unrelated simulation
held a core.

11. Electrode neutralization
============================

C-fast injects the electrode's charging current into pip through Cinj before
the compensation takes its fraction. The driver A6 holds vn at
vref + (12/5)(vc - vref), and the code puts code / 128 of the 10.0 pF array on
vn while the rest stays on vc. The neutralized capacitance is then
(7/5) * Cinj * code / 128, 0.109 pF a code at tt. A half lag unit stays
across R3f, and with any C-fast bit set the 20 fixed lag units are switched
out and the lag bits move down one place, so the lag is 0.3 * (code + 1) us
nominal.

11.1 Choice in the model
------------------------

Cinj and the driver's gain were chosen in the fitted model before A6 was
drawn. The candidates (Cinj of 7 to 10 pF at tt, k = alpha0 - 1 of 1 to 1.5)
were compared at each corner against the range (11 pF at fast in steps of at
most 0.2 pF), the noise at code 0 (8 pA), A1's share at slow (2.0 pA),
bw_500k at slow (220 kHz) and the driver's swing over the 80% and
wide-electrode steps (0.15 V from either rail). The record is
``doc/cfast_choice.rst`` (``make cfast_choice``).

Six bits cannot give both the range and the step, because the MIM unit
simulates at 0.884 of tt at fast and 1.123 at slow: k * Cinj would have to be
at least 12.6 pF and at most 11.4 pF. The array has seven bits. Of the
candidates that reach 11 pF at fast, Cinj = 10.0 pF with k = 4/3 keeps the
driver furthest from the rails (vn from 0.39 to 2.26 V in the model) at a
range of 11.7 pF at fast and a step of 0.117 pF at slow. The noise at code 0
is 6.98 pA at slow in the model, with A1's share 1.47 pA, because every unit
sits on vc at code 0. Section 11.6 raises k to 7/5 for the array's small unit.

A1's input noise was refitted for this choice. The first model scaled A1's
whole noise with the capacitance at pip, which would take A1's share from
0.76 to about 2.3 pA at slow with 11 pF more. A1's block with the electrode
at 5 and at 15 pF shows that only part of it grows: the input current noise
went from 0.71 to 1.24 pA rms at tt, not to 2.0 pA. The fit now takes A1's
voltage noise from the difference of the two runs and an uncorrelated part
through 2.2 to 2.4 pF of A1's own (spread 0.1 to 0.26 pF over 3 to 10 kHz).

11.2 A6 as the shared op-amp and the mdac
-----------------------------------------

The first plan drew A6 as the shared op-amp with the mdac in a
non-inverting arrangement, both ports of the ladder at vc. The mdac's PMOS
switches turn off below about 1.1 V: with its ports at 0.8, 0.9, 1.0 and
1.1 V the ladder passed 0.75, 0.88, 0.97 and 0.995 of its current at 1.4 V
(3.0 V, slow_cold), while vc moves down to about vref - 0.5 V in the
compensated steps with C-fast on.

The op-amp is also too slow. With an ideal 9 pF Cinj driven through one RC
pole (tt, 80% of the specification's cell, A1 extracted, a lag bank without
its fixed units), a 1 MHz pole oscillated at every short lag, a 3 MHz pole
rang at lags of 0 and 0.6 us and settled at 1.2 us with 7.6% overshoot, and
10 and 100 MHz poles settled from the shortest lag (2.1% overshoot, tau
31.4 us). The op-amp's closed loop would sit near 1 MHz.

An R-2R ladder of 200 kOhm units with transmission gates and an ideal
amplifier cannot hold alpha to 10 MHz either: its summing node and the
resistors' own capacitance give a corner of 1 to 3 MHz, and an amplifier fast
enough for the highest code leaves about 1 degree of margin at code 0 (design
review finding 32). The multiplication therefore moved into the capacitor:
a fixed-gain driver and a switched array, whose loop does not depend on the
code.

11.3 Over-neutralization at the shortest lag
--------------------------------------------

With C-fast 1 pF above the right code the command path sees a negative
capacitance, and the compensation turns that into a negative loop of gain
Rcomp * 1 pF / tau_L behind A2's, A4's and A3's poles. On the transistors
with an ideal 100 MHz driver at 80% (tt) it oscillated at 285 kHz at lags of 0
and 0.6 us, with vc swinging 0.8 V, and settled at 2.4 us with 18.8%
overshoot. The lag search with C-fast on therefore requires each trial to
settle with C-fast 1 pF over as well as with the cell's admittance raised by
5%. In the model this takes lag code 0 at tt, slow and slow_cold and code 8
at fast, where the step overshoots by 9.6%.

11.4 A6's driver
----------------

The driver takes its input at vc, which moves from 0.85 to 1.95 V at 3.0 V,
beyond either 5 V pair alone. A native NMOS pair (nfet_05v0_nvt) covers that
range without a handover. The first cut (native 40/1, mirror 20/0.5) gave
323 nV/rtHz at 1 kHz at vn, and the pair at 80/2 with a 40/1 mirror gives
about 170 nV/rtHz for about 10 degrees of margin. Its white noise at vn is
94 nV/rtHz at tt, mostly the feedback resistors'. That noise reaches the
pipette only through the units on vn, 1.6 to 2.0 pA rms for the
specification's electrode (``a6_loop`` development runs).

In ``a6_loop`` the operating point of A1 with its res_xhigh_po Rf sometimes
landed at a false solution with pip kilovolts away (slow, code 117;
slow_cold, codes 24, 33 and 90). The bench retries such a code with source
stepping, which found the true point each time, and fails if that does not
either.

11.5 Charge at a change of the lag bank's mode
----------------------------------------------

Capacitors switched out of the bank first floated and kept their charge.
With vc held 80 mV from vref for 2 ms and C-fast then switched off, vc
kicked by 86 to 101 mV over the corners. Weak NMOS shunts now hold every
free plate at vref (0.4 to 1.7 MOhm at L = 20), which brings the kick to 18
to 34 mV. The rest is the series pairs' own channel charge, 0.34 pC for the
fixed bank's pair at tt, about 1.0 to 1.6 mV at the membrane with the
compensation off by the kick's area over Rs * Cm. Complementary dummies on
every free plate took it to 0.44 mV or less in a development run, but need
eight more gate lines between ctrl and A3, and are not built. The mode
changes only when C-fast is set, before break-in, with the seal alone at the
pipette.

11.6 Size of the array's unit
-----------------------------

The array has 6.1 um units, 78 fF at tt, chosen with k = 4/3. A unit that
small spreads more than the lag bank's 27.25 um unit, whose spread the
choice assumed, because of its perimeter: 0.863 of tt at fast against 0.884
(design review finding 40). Code 127 then reached 11.41 pF at fast, enough
for 11 pF but not for the wide electrode's trial 1 pF over (code 130 of
127). The driver's gain is now 12/5 (k = 7/5), with Cinj kept at 10.0 pF,
which gives about 12.0 pF at fast, a step of 0.126 pF at slow and code 124
for that trial at fast. The driver's swing grows by 3%.

11.7 Time of the step bench
---------------------------

With A6, the array and the larger ctrl, one transient of the channel takes
about a third longer than before (linearity at tt, 10.8 s against 7.9 s for
one run with A6 taken out, both with ngspice's two default threads). The C-fast rows run in two benches of their own,
``comp_cfast`` for the 80% trim and ``comp_cfast_wide`` for the 10 pF
electrode, the same script in separate processes, and the three step benches
are listed first so that they start first. Alone on the machine,
``comp_cfast`` took 5.5 minutes at fast and ``comp_cfast_wide`` 1.5 minutes
at tt. Each lag trial with C-fast on runs the case with C-fast 1 pF over
first, because that case fails at the short codes and a failed trial then
needs no second transient.

11.8 Tau at 80% with C-fast
---------------------------

comp_80_tau misses its 40 us at fast by 0.08 us. With C-fast 1 pF above the
searched code the command path sees a net negative capacitance, and the
compensation then has a right-half-plane pole near 1 / (Rcomp * C) unless
the lag is longer than Rcomp times that capacitance. At 80% the lag adds
roughly f / (1 - f), four times itself, to tau. At fast code 30 also sets
79.56% rather than 80%, which adds about 2% to tau. The three attempts
below were each run with ``signoff sim signoff/hauclamp.toml comp_cfast``
at the corners named.

==========  ==================================  =========  ==========================
attempt     change                              lag code   tau at 80%, us
==========  ==================================  =========  ==========================
1           short lag in 0.3 us steps           not kept   40.26 at slow, 40.46 at fast
2           short lag in 0.15 us steps          11         40.08 at fast, 37.11 at tt
3           lag search without the 1 pF over    0          35.51 at fast
            trial (a copy of the bench)
==========  ==================================  =========  ==========================

Attempt 3 meets comp_80_tau at fast, but the channel trimmed that way
oscillates with C-fast 1 pF over (178 pipette reversals against the 2 of
cfast_over_ringing), so the product keeps the search of attempt 2. The lag
that the 1 pF over case needs, code 11 (1.6 us at fast), costs about 4.6 us
of tau. The C-fast map of ``doc/comp_region.rst``, which leaves the 1 pF
over case out, holds the same cell at 80% with lag code 0 at every corner,
at 31.3 to 36.8 us on the transistors. The row stays in ``signoff/pending``
with 40.08 us. A finer
compensation code near 80%, or a C-fast range that cannot be set 1 pF over,
would be the next steps.

11.9 Offset with C-fast in place
--------------------------------

offset_modes gave 3.07 mV at tt against its 3 mV, where it gave 2.53 mV
before C-fast was added, and the offset with the compensation alone
(vos_comp_mv) rose by the same amount, to 3.13 mV. Over the same 30 samples
C-fast at code 49 moves the pipette offset by -0.018 mV (sigma 0.069 mV of
the paired difference), so C-fast adds nothing measurable. Every device of
A6, the array and the larger ctrl takes its own mismatch draw, and the draws
of the existing devices change with them, which would explain the shift. No
run has separated the two. The row stays in ``signoff/pending`` with the five
attempts of section 3.9.

12. Drawn leaves
================

Every leaf is drawn by its own script in ``layout/`` from the kit's device
generators and the procedures of ``layout/channel.tcl``, which were taken out
of A1's script unchanged (A1's GDS is the same shape for shape). Each leaf
has its own configuration, ``signoff/LEAF.toml``, with DRC, LVS and one row
on the leaf alone, and the channel's configuration gives every drawn leaf its
layout.

12.1 Extraction with merged fingers
-----------------------------------

Magic's extraction writes every finger as a device of its own. The op-amp's
37 schematic devices became 230 in the extracted netlist, and with four
op-amps in the channel one linearity run at tt took 47 s against 13 s on the
schematics (ngspice alone on one core). The same netlist with parallel devices
of equal size merged into one device with M (``ext2spice merge
conservative``, ``layout/extract/merged.tcl``) keeps every finger's junction
areas and every wiring capacitance (cthresh 0) and has 53 devices. The run
then took 15.5 s with the same figures to 0.1 uV of settling. The channel's
configuration names these netlists as the leaves' extracted netlists, and
signoff still matches each one against its schematic. A1 stays on signoff's
own extraction, which pip_load and rf_orientation read.

With Magic's netlists of every leaf the channel's DC operating point on the
500 kOhm range did not converge by gmin or source stepping, and the
transient operating point that ngspice fell back to left A1's output
1.26 V from vref (a latched state of the loop). The merged netlists converge
by gmin stepping alone. KLU also converged on Magic's netlists, in case the
merged ones ever stop doing so.

12.2 Capacitance that Magic adds over the MIM plates
----------------------------------------------------

Magic counts coupling from the metal4 over each MIM unit's top plate to its
metal3 bottom plate, about 4.5 fF a 6.1 um unit of Cinj and about 71 fF a
27.25 um unit of the lag bank. The extracted array is therefore about 0.64 pF
(6%) larger than the schematic's at tt, with steps of 0.115 to 0.124 pF a
code against 0.109 pF, and the extracted lag is about 4.5% longer (0.624
against 0.596 us a step at tt). In silicon the top plate shields most of that
coupling, so these figures are pessimistic for the lag and optimistic for the
C-fast range. The C-fast search and the lag search measure both on the
channel, so the codes they choose follow the extracted values.

The a3_network leaf's own row first failed at slow (0.56 steps against 0.5),
because a plate that is switched out follows fb, and metal5 buses crossing
other groups' plates coupled about 7 fF a crossing into the selected plates,
which adds lag at some codes and not at others. The 32, 20 and 16 groups now
fill whole columns, the centre columns reach their buses through three
widened gaps, and each plate track in the channel runs between two driven
gate lines. The row gives 0.07 to 0.13 steps.

The a4_feedback leaf's row holds its corner within 5% of the schematic's
devices with 0.06 points in hand at fast (4.94%). Magic extracts 22.5 fF
between Cfb's plates beside the model's own edge term, and at the low MIM
corner Cfb shrinks by 11.5% while that 22.5 fF does not. The extra
capacitance raises A4's margin, so the thin margin is in a check of the
drawing, not of the loop.

12.3 Figures moved by the extraction
------------------------------------

The table compares the clean-clone CI run of the channel on the schematics
(A1 alone extracted, revision 016d0a2) with a sign-off run on every leaf
extracted, and lists each row and corner that moved by more than a tenth of
its margin. Both runs are on the transistors; the second shared the machine
with other runs, which moves no figure.

==========================  =========  ==========  =========  ===========
row                         corner     schematics  extracted  of margin
==========================  =========  ==========  =========  ===========
comp_80_tau, us             slow       39.68       41.00      miss
comp_80_tau, us             slow_cold  38.91       40.18      miss
comp_80_tau, us             tt         37.11       37.82      25%
comp_overshoot, %           slow       7.35        7.82       18%
comp_overshoot, %           slow_cold  6.72        7.23       16%
comp_drift_overshoot, %     slow       5.98        6.56       14%
pm_a3, deg                  slow_cold  67.5        74.0       29%
pm_a4, deg                  fast       61.5        59.1       14%
pm_a5, deg                  fast       61.8        59.4       14%
bw_500k_margin, kHz         slow       257.2       263.2      16%
cfast_residual, pF          tt         0.012       0.034      12%
function_clamp, mV          slow       0.24        0.46       13%
==========================  =========  ==========  =========  ===========

The lag bank's extracted capacitance (section 12.2) lengthens every lag by
about 4.5%, which the lag search with C-fast on cannot take back at 80%,
so comp_80_tau rises by 0.7 to 1.3 us and now misses at slow, slow_cold and
fast. The same longer lag raises the overshoot of the 75% trim at slow. A3's
margin rises once the extraction replaces the estimates of 100 fF on its
summing node and 0.78 pF on fb (the extracted summing node carries about
168 fF), and Cfb's and the ladder's extracted capacitance slow A4's and A5's
loops by about 3 degrees. offset_modes fell from 3.07 to 2.81 mV with the
mismatch draws of the extracted devices, and the other rows moved by
less than a tenth of their margins.

13. Kick when the compensation is switched
==========================================

The fraction switch is a pair of 120/0.5 um PMOS in series, and it first
stood at A3's summing node. When fon_b fell, the 3.3 V gate edge moved about
1 pC of gate charge out of the summing node. A3 turned that charge into a
step of vc, and the compensation's positive loop amplified the pipette's
response to it. ``comp_step`` switches the compensation of the trimmed
channel from code 0 to its 75% code and back, with the specification's cell
held at -80 mV and the leak and lag as trimmed. The membrane moved 6.1 to
7.1 mV the wrong way before it settled 2.2 to 2.4 mV the right way, and the
pipette swung over 75 to 105 mV. Switching off gave 0.19 to 0.22 mV, which
the positive loop, open by then, does not amplify.

Attempt 1 moved the switch to stand between frac and R3b, so that the charge
of its gate edges flows into A4's output. Only the share that passes through
R3b before the switch closes, or that is left on the node between the switch
and R3b after it opens, reaches the summing node. The devices and their
sizes were unchanged. It met the row comp_on_kick (1 mV at every corner), as
the table below gives, with the membrane's wrong-way kicks at switch-on and
switch-off and the pipette's span over the run, before and after the move.

=========  =========  ==========  ===========  =========  ==========  ===========
corner     on before  off before  span before  on after   off after   span after
=========  =========  ==========  ===========  =========  ==========  ===========
tt         6.88 mV    0.21 mV     95 mV        0.00 mV    0.25 mV     12 mV
slow       6.32 mV    0.22 mV     84 mV        0.00 mV    0.26 mV     11 mV
slow_cold  6.11 mV    0.20 mV     75 mV        0.00 mV    0.23 mV     11 mV
fast       7.11 mV    0.19 mV     105 mV       0.30 mV    0.23 mV     14 mV
=========  =========  ==========  ===========  =========  ==========  ===========

The kick that is left comes mostly at switch-off, where it was already 0.2 mV
before the move. The switch's charge at the summing node was therefore not
its main source. The membrane is taken against vref in this run, because
vref's 10 Ohm source lets it bounce by about 0.3 mV at each edge, and that
bounce moves both sides of the cell alike.

The other figures of ``comp_step`` moved little. The lag search kept its
codes at tt, slow and slow_cold and took 17 in place of 18 at fast, where the
overshoot fell from 2.3% to 1.0%. comp_tau moved by at most 0.2 us and
comp_overshoot by at most 0.05 points elsewhere. The 10 pF electrode's lag
code rose from 21 to 24 at slow and from 23 to 25 at slow_cold, and
comp_wide_ringing and comp_wide_rail still read 2 reversals and 0 us at
every corner. A3's margin (``a3_loop``) moved by less than 1 degree, and its
lowest value, at slow_cold, rose from 74.0 to 75.0 degrees.
At slow, ``comp_cfast`` and ``comp_cfast_wide`` chose the same codes as
before, and comp_80_tau moved from 41.00 to 41.04 us.

Attempt 1 was nevertheless taken back, because frac swings 0.2 to 2.6 V over
the compensation's range, and the PMOS pair with its gate at 0 V has 490 Ohm
at 1.4 V but 35 kOhm at 0.95 V and about 1 MOhm at 0.8 V at slow_cold
(a DC run of the pair on the kit's ss models at 0 C). The compensation would
open for pipette currents that take iout about 1 V above vref at code 24,
which no row of the step bench reaches, so its rows could not show it
(finding 7 of the first review). The switch stands at the summing node again,
where the row gave 6.1 to 7.1 mV. Attempt 2, below, met the row there and was
taken back too.

13.1 Attempt 2, a charge-cancelling dummy at the summing node
-------------------------------------------------------------

The fraction switch stays at A3's summing node, which sits at vref. On the
frac side the pair would have to pass 0.2 to 2.6 V, and with its gate at 0 V
it has 35 kOhm at 0.95 V and opens below 0.8 V at slow_cold, so the
compensation would open for large currents. The gate charge that the pair
takes from the summing node as fon_b falls is instead returned by a dummy
PMOS, Mfd, whose source and drain are both on sum. Its gate is driven by a
new ctrl output, fon, the complement of fon_b, so the dummy's channel is
released into sum while the pair's channel forms, and its gate edge cancels
the pair's overlap charge. The dummy stands in the pair's well on fmid,
whose only paths are the pair's own junctions, so no junction of the dummy
carries current, and its body sits as Mf2's does.

The dummy is 240/0.5 um in 24 fingers of 10 um, the fingers of Mf1 and Mf2.
A half-size dummy (60/0.5 um, 6 fingers) was tried first and took the kick
at tt only from 6.88 to 4.90 mV. While the switch closes, fsw and fmid have
no low-impedance path other than the switch itself (R3b is 250 kOhm), so the
gate charge of both devices comes from sum, not only Mf2's share of it. The
dummy must therefore match the gate area of the whole pair. The kick at tt
was replayed with the trim held (lag code 8) for larger dummies, which gave
0.80 mV at 200 um and 0.01 mV at 240 um.

fon comes from an inverter on fon_b in ctrl, 4 um PMOS and 2 um NMOS, as
strong as the NAND that drives fon_b, because the dummy's gate is as large
as the pair's. fon trails fon_b by one gate delay. The kick depends on the
net charge, which the lag capacitors integrate, and the few nanoseconds
between the edges do not reach the membrane.

The following table gives the membrane's wrong-way kicks at switch-on and
switch-off and the pipette's span over the run, without the dummy (as in
the table above) and with it.

=========  =========  ==========  ===========  ==========  ==========  ===========
corner     on before  off before  span before  on after    off after   span after
=========  =========  ==========  ===========  ==========  ==========  ===========
tt         6.88 mV    0.21 mV     95 mV        0.0002 mV   0.0008 mV   11 mV
slow       6.32 mV    0.22 mV     84 mV        0.0003 mV   0.0007 mV   12 mV
slow_cold  6.11 mV    0.20 mV     75 mV        0.0003 mV   0.0005 mV   12 mV
fast       7.11 mV    0.19 mV     105 mV       0.30 mV     0.0008 mV   13 mV
=========  =========  ==========  ===========  ==========  ==========  ===========

comp_on_kick (1 mV at every corner) is met with 0.70 mV of margin at fast.
The half-size dummy gave 4.90 mV at switch-on and 0.49 mV at switch-off at
tt, with a span of 71 mV.

The other figures of ``comp_step`` moved little. The lag search chose codes
8, 2, 3 and 17 at tt, slow, slow_cold and fast. comp_tau reads 47.03, 49.55,
49.10 and 46.11 us, and comp_overshoot reads 3.35%, 7.83%, 7.23% and 0.99%,
against 7.82% and 7.23% at slow and slow_cold in section 12.3. At fast the
search took 17 in place of 18, as it did with the switch on the frac side.
comp_wide_ringing and comp_wide_rail still read 2 reversals and 0 us
at every corner. A3's margin (``a3_loop``) reads 82.8, 82.2, 78.7 and 80.8
degrees at tt, slow, slow_cold and fast, and its lowest value, at
slow_cold, was 74.0 degrees in section 12.3.

Magic extracts the dummy with a source area of 2822 um2 and a perimeter of
20104 um, because its source and drain are one net. The channel's
simulation therefore carries more junction capacitance between sum and
fmid than the dummy has. fmid follows sum through the closed switch, and a
replay at tt with the area and perimeter of the 60 um dummy's extraction
(392 um2, 2803 um) gave 0.01 mV at switch-on, against 0.0002 mV with the
240 um dummy's own.

The dummy and its gate line add one track to a3_network, whose area rises
from 113,858 to 114,180 um2, and the inverter and its track take ctrl from
4,653 to 4,849 um2. a3_network_lag reads 0.133 steps and ctrl_truth_errors
reads 0, with fon checked against the complement of fon_b in every vector.

Attempt 2 was taken back after the clean-clone CI run of the channel with
it. function_clamp gave 5.3 to 19.9 mV against 2 mV at every corner (19.9 mV
at slow, in the negative full-scale window on the 500 kOhm range with comp
code 63), and offset_modes 3.70 mV against 3 mV. With the compensation off
and frac at 2.6 V, the open pair's fsw junction forward-biases into the
floating well fmid, and fmid then forward-biases the junctions on sum, which
the dummy's drain and source now share. Magic gives the dummy's merged
drain and source 2822 um2 of junction on sum (the schematic has 35 um2), so
that path carries about forty times the current it did before. The dummy
must stand in a well of its own tied to vdd, which keeps its junctions
reverse-biased, and a3_network has no vdd pin yet. comp_on_kick stays in
``signoff/pending`` with these two recorded attempts.

14. Loop probe and A3's margin
==============================

14.1 Sign of the probe's current ratio
--------------------------------------

``benches/loop_probe.inc`` combined its two injections with Ti = -ia / ib,
where ib is the share of the injected current that flows into the feedback
side and ia the share into the amplifier side. Tian's
T = (Tv Ti - 1) / (Tv + Ti + 2) needs Ti = ia / ib. T tends to Tv wherever
the amplifier side's impedance is small against the feedback side's, which
hid the error in A1's loop, whose probe sits at a low-impedance output. At a
node where the two sides are of the same order it read about 90 degrees
whatever the loop. ``tests/test_loop_probe.py`` now runs the probe on an
ideal two-pole amplifier (gain 1e4, poles at 1 kHz and 30 MHz) as a follower
through 1, 2 and 4 kOhm into 20 pF. With the probe at the load the shipped
sign read 91 degrees where the true margin is 24.5, and with the probe at the
amplifier's output both signs read the true margin.

The old ``a3_loop`` held A3 alone with 10 pF to ground for the C-fast array.
It now opens A3's loop at its output in the channel (hauclamp_core brings
A3's output out as a pin), with A1, the specification's cell, A2, A5, A6 and
the array from vc to pip as load and frac from A4. The table gives every
margin that the probe makes, read with the shipped probe and with the
corrected one on the same circuit (``signoff sim`` of each bench at each
corner, every leaf extracted, tt, slow, slow_cold and fast).

=================  ==========================  ==========================
row                shipped probe, deg          corrected probe, deg
=================  ==========================  ==========================
pm_a3              83.4, 85.7, 74.0, 85.0      24.4, 15.4, 10.9, 35.6
opamp_pm_follower  91.2, 94.1, 86.6, 96.6      21.2, 20.3, 17.2, 27.8
pm_a2              70.3, 74.0, 72.7, 66.7      67.8, 71.5, 70.5, 64.1
pm_a4              65.1, 68.3, 72.7, 59.1      62.9, 66.1, 70.5, 57.0
pm_a5              65.4, 68.6, 73.0, 59.4      63.2, 66.4, 70.8, 57.3
pm_a6              66.7, 70.0, 70.4, 62.9      65.6, 68.7, 69.1, 61.8
driver_pm          53.8, 56.0, 56.4, 51.1      53.1, 55.3, 55.7, 50.5
a1_pm_5m           67.4, 68.9, 70.2, 65.0      67.3, 68.8, 70.1, 64.9
a1_pm_500k         72.8, 74.1, 73.8, 71.2      71.5, 72.7, 72.5, 70.0
=================  ==========================  ==========================

The shipped figures of pm_a3 are the old bench's, as the datasheet gave
them. A1's margins in the channel (pm_5m, pm_500k) read within 0.1 degree of
A1's alone. pm_a3 with the corrected probe is the worst over the new bench's
modes, at lag code 63 with C-fast at code 49 at tt, slow and slow_cold and
with C-fast off at fast.

14.2 The op-amp as a follower
-----------------------------

Above the lag's corner the lag capacitors tie A3's summing node to vc, so
A3's op-amp works as a unity-gain follower. The op-amp's nulling resistor RC1
was 20 kOhm, about six times 1/gm of the output device MO1, which put the
Miller zero near 0.64 MHz, far below the crossover. The loop gain then
flattened at about 8 dB from 1 to 3 MHz and fell through unity only where
the output pole and the folded cascode's nodes had taken 160 degrees.
Followed that way, the op-amp crossed over at 6 to 7 MHz with 17 to 28
degrees. A2, A4 and A5 crossed over near 0.5 MHz at a feedback factor near
0.4, where that zero cancelled the pole of the op-amp's 6 pF of input
capacitance with their networks (0.7 MHz for A2, 0.25 MHz for A4 and A5).

RC1 is now 10.5 kOhm, which moves the zero to about 1.3 MHz. The follower
then crosses over at 2.3 to 3.3 MHz with 72 to 80 degrees. Alone, that
change took A4 and A5 to 34.5 and 34.7 degrees at fast and A2 to 47.8
degrees (38.9 to 54.5 at the other corners), so the phase lead moved into the
networks. A2 has 0.7 pF across R2 and across its pair R4 (a zero near
2.3 MHz, equal on both sides), and Cfb of A4 and A5 rose from 0.5 to 1.0 pF
(a zero near 0.8 MHz). A larger Cfb held more margin, but the slower
fraction path moved the lag search for the 10 pF electrode to a code that
rings. The table gives the search's code and the reversals of
comp_wide_ringing (``comp_step``, with the other changes in place) and
pm_a4 at fast.

==========  ========  ==================  ==================  ============
Cfb, pF     A2 lead   slow                slow_cold           pm_a4, fast
==========  ========  ==================  ==================  ============
0.5         1.0 pF    code 21, 2          not run             34.5
1.55        none      code 21, 2          not run             59.1
1.55        1.0 pF    code 20, 3          code 22, 3          59.1
1.2         1.0 pF    code 21, 2          code 22, 3          51.7
1.0         0.7 pF    code 21, 2          code 23, 2          47.4
==========  ========  ==================  ==================  ============

With RC1 at its old 20 kOhm and the leads of the third line, the search at
slow also took code 20 and rang three times, so the leads, and not A3, move
that row.

The faster zero costs the compensated step with C-fast some speed, because
A3 no longer peaks near 5 MHz. comp_80_tau at slow rose from 41.0 to 44.1 us
with every change in place, and to 42.0 us with the leads alone.

14.3 A3's bench in the channel
------------------------------

With the compensation on, the loop at A3's output also holds the
compensation's own loop through the cell. At code 24 that loop crosses over
below the trimmed lag: at tt, lag code 0 reads -321 degrees with C-fast off
and 18 degrees at 0.34 MHz with C-fast at code 49, and lag code 2 crosses
over at 10 kHz. These are the lag search's edge, which the step benches
judge. In the circuit before the change, codes 1, 4 and 24 gave A3 the same
margin at its own crossover near 4.5 MHz within 0.1 degree wherever the
compensation's loop was stable, so
``a3_loop`` runs the compensation at code 1, whose loop is stable at every
lag code.

Each lag code needs two operating points of the whole channel, about 1.7 s
each with KLU, because ngspice reaches them only by gmin stepping (1940
Newton iterations). Nodesets on every node cut that to 0.5 s, but only for
the code that they were taken at, and a different code fell back to gmin
stepping. The bench therefore runs every lag code with the compensation off
and the single-bit codes and both ends with it on, 144 codes a corner, in
about 12 minutes, and ``make a3_margins`` runs all 256 (``doc/a3_margins.rst``).

15. The nulling resistor in two halves, and A3's fixed lag doubled
===================================================================

15.1 What the loops in the channel showed
-----------------------------------------

With RC1 at 10.5 kOhm (section 14.2), ``a3_loop`` ran C-fast only at code
49, and A4's and A5's benches held their amplifier with lumped loads to
fixed sources. Run with C-fast at code 1 (the short lag with the least
neutralization, which the C-fast code passes through as it is raised from
0), A3 read 39.7 degrees at fast at lag 0 with the compensation off, with
its crossover at 0.40 MHz, 46.4 with it on, 50.7 at lag 1 and 54.5 with
C-fast at code 49 (``signoff sim`` of ``a3_loop`` at fast, every leaf
extracted). A4's loop, opened at its output in the channel with every code
at lag 0 on the specification's cell, read 48.8 degrees at fast at code 0
and 42.9 at code 16 (crossover 0.59 MHz). A5 read 49.1 at fast at leak
code 0.

The summing node of A3 carries the op-amp's input capacitance, about 6 pF.
With C-fast on and lag code 0, only the half unit Ch (0.74 pF) stood across
R3f, so A3's feedback factor had its pole near 0.2 MHz and Ch's zero near
0.54 MHz, and A3 crossed over between them. A4 and A5 cross over near 0.5 to
0.6 MHz against a pole of their own summing node near 0.25 MHz. At 20 kOhm
RC1's zero near 0.64 MHz had given both the phase advance that they lacked.

15.2 Attempts
-------------

Each attempt changed one device in the extracted netlists of the current
revision and ran the loops in the channel at fast (ngspice on
``benches/channel_loop.inc``'s circuit with the probe of each bench).

1. Cfb of A4 and A5 at 2.0 and 3.0 pF (31 and 38 um), RC1 at 10.5 kOhm:
   A4 read 63.9 to 71.2 and 78.2 to 82.4 degrees at fast over code 0, code
   16 at lag 0, code 24 at lag 16 and 63, and code 24 with C-fast at code 49
   and lag 16. Not taken: a larger Cfb slows frac, which moved the 10 pF
   electrode's lag search to codes that ring (section 14.2's table).
2. RC1 at 20 kOhm in A4 and A5 only, over the same codes: 68.8 to 76.4
   degrees at fast, and 54.4 to 65.0 at ss, 3.0 V, 70 C with low passives.
   Taken,
   as one op-amp leaf whose nulling resistor is drawn in two halves (RC1a
   and RC1b, 9.57 um each) with their middle node rz brought out beside the
   Miller node comp. A2 and A3 join rz to comp, which keeps 10.5 kOhm and the
   follower's 72 to 80 degrees; A4 and A5 leave rz open for 20 kOhm.
3. A3's Ch doubled, a second half unit beside the quarter unit under the
   switches, for 1.49 pF from the summing node to vc in every mode: A3 at
   C-fast code 1 and lag 0 read 59.2 degrees at fast (39.7 before), 53.1 at
   ff, 3.6 V, 70 C, 52.5 at ff, 3.0 V, 70 C and 50.0 at ss, 3.0 V, 70 C,
   each with low passives, and 84.6
   at ff, 3.6 V, 0 C with high passives, where lag 63 with C-fast off read
   59.9. Taken. It adds 0.3 us to every lag code, so the lag is now
   12.6 + 0.6 * code us with C-fast off and 0.6 + 0.15 * code us with it on.

The fitted model holds each amplifier as one pole at its unity frequency, so
it has neither the nulling zero nor the summing node's pole, and the choice
was made on the transistors alone.

15.3 A4's loop holds the compensation's own loop
------------------------------------------------

Opened at A4's output in the channel, the loop gain also holds the
compensation's path through A3, A1, the cell and A2. On the specification's
cell at lag 0 with C-fast off, every code from 21 at fast and from 23 at tt
turned the phase a whole turn below A4's crossover (-309 to -336 degrees at
A4's crossover), and at code 24 and lag 4 the loop gain dips through one at
21 kHz at fast with -18.5 degrees. These are lags below the one that the
step bench trims for the code, where the channel rings whatever A4's own
margin (``doc/lag_scan.rst`` at fast has codes 0 to 11 ringing at 75%).
``a4_loop`` therefore runs each code where that loop is stable, at lag 63 on
a cell whose series resistance puts the code at 75% at the nominal Rf, and
code 24 on the specification's cell at lag 16 and with C-fast at code 49 and
short lag 16, and prints code 24 at lag 0 and 4 as pm_untrimmed, which
judges no row. At code 63 on the specification's cell (twice its series
resistance compensated) the phase turns a whole turn at every lag.

15.4 The 10 pF electrode's lag search
-------------------------------------

With A4 and A5 at 20 kOhm, the whole sign-off at this revision met every
row that it met before but comp_wide_ringing at slow: the lag search for the
10 pF electrode took code 20, whose search trial (a 20 mV step with the
cell's admittance raised by 5%) reversed twice, while the 100 mV steps at
that code reversed three times with 18.2% overshoot. Section 14.2 found the
same code at slow with RC1 at 20 kOhm. The search's margin is now 10% of the
cell's admittance: at slow it takes code 21 for the 10 pF electrode (two
reversals) and code 2 for the 5 pF electrode, and at slow_cold two
reversals too. The longer lags raise comp_overshoot at slow from 8.2% to
9.7% and at slow_cold from 7.5% to 9.0%, against 10%, and comp_tau at slow
from 48.9 to 51.5 us (``signoff sim`` of ``comp_step`` at slow and
slow_cold).

15.5 A3's margin against the C-fast code
----------------------------------------

With C-fast on, A3's margin rises with the C-fast code, because the array's
current into the pipette takes the electrode's load off vc. At fast, lag 0
and the compensation off, the extracted channel of this revision reads 59.9,
60.2, 60.8, 61.9, 64.2, 68.7, 77.1 and 92.6 degrees at C-fast codes 1, 2, 4,
8, 16, 32, 64 and 127 (ngspice on ``a3_loop``'s circuit, one code at a time).
``a3_loop`` therefore runs C-fast at code 1, the lowest, as well as at 49.

15.6 The benches' time
----------------------

``a3_loop`` runs 104 codes a corner: every lag code with C-fast off and the
compensation off, and the single-bit codes and both ends in the five other
modes. Over all 64 codes the least margin of each mode lay at lag 0 or 63 at
every corner in the sign-off run that ran every code with the compensation
off in all three C-fast settings. ``a4_loop`` runs 68 operating points and
``a5_loop`` 67, each with a reset, because each code of A4 has a cell of its
own. In that sign-off run, with eight benches beside each other, they took
about 17, 7 and 6 minutes a corner.

15.7 Margins at the corners and the crossings
---------------------------------------------

The table gives pm_a3, pm_a4 and pm_a5 in degrees at the four corners from
the clean-clone ``.ci/run`` of this revision, and at the crossings from
``signoff sim benches/records.toml`` of the same benches with no mismatch
samples (every leaf extracted). fast_hot_vdd_high is ff at 3.6 V and 70 C,
fast_hot_low ff at 3.0 V and 70 C and slow_passives_low ss at 3.0 V and
70 C, each with res and cap low; fast_passives_high is ff at 3.6 V and 0 C
with res and cap high. At the crossings ``a3_loop`` ran its earlier set of
216 codes, every lag code with the compensation off in all three C-fast
settings.

==================  =======  =======  =======
corner              pm_a3    pm_a4    pm_a5
==================  =======  =======  =======
tt                  69.3     80.2     84.4
slow                74.4     85.6     88.2
slow_cold           69.3     92.4     95.3
fast                59.9     70.6     76.6
fast_hot_vdd_high   53.7     62.7     69.6
fast_hot_low        53.2     61.6     68.0
slow_passives_low   50.7     58.2     64.3
fast_passives_high  60.0     104.0    105.4
==================  =======  =======  =======

A3's least margin is at lag 0 with C-fast at code 1 at every crossing but
fast_passives_high, where it is at lag 63 with C-fast off (crossover
3.29 MHz), and there its least gain margin is 6.3 dB, at lag 63 with C-fast
at code 49. pm_untrimmed (code 24 at lag 0) turns a whole turn at every
corner and crossing. opamp_pm_follower reads 71.9 degrees at its worst
corner, pm_a2 56.4 at fast.

``make a3_margins`` at this revision ran every lag code in all six modes
(the compensation off and on, C-fast off, at code 1 and at code 49) at tt,
slow, slow_cold, fast and fast_passives_high, in 57 minutes on five cores
beside a clean-clone CI run. No code in any mode is below 45 degrees; the
least margin of every mode is at lag 0 or 63, and the least gain margin is
6.3 dB, at fast_passives_high (``doc/a3_margins.rst``).
