.. ============================================================================
.. design_review.rst: review findings and where they are covered
.. ============================================================================

=========================
hauclamp design review
=========================

1. Scope
========

The plan of the channel was reviewed before any circuit was drawn. The
reviewers had the specification, the plan and the limits file, and worked
concrete cases by hand. A second review of the plan added the cases of
section 3. Every finding is listed with its failing case, its severity, the fix
and the bench or run that covers it. A finding whose fix is not built yet says
so and has a row in ``signoff/pending``.

2. Findings on the plan
=======================

The table below lists the findings of the first review. The figures in the
failing cases are the reviewers' hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 100 mV step at 75% with the lag on the fraction alone drives vc
       0.43 to 0.69 V from vref and clips A1 for 10 to 21 us.
     - Blocks comp_tau and comp_overshoot
     - The lag is a capacitor across R3f, so the command shares the pole. A1's
       input reaches vref + 0.45 V at 3.0 V slow_cold.
     - ``comp_step``, both polarities, prints A1's time at its rail
   * - 2
     - The stability edge of the compensation loop moves about 3 us per pF at
       pip, so a fixed lag fails at the fast corner.
     - Blocks the comp rows
     - pip carries 0.5 pF or less besides the electrode. The lag is a six-bit
       trim from 12.0 to 49.8 us nominal, set by a search on the loop itself.
     - ``comp_step`` lag search at every corner, and the project row
       pip_load (74 fF from pip to every net in the extracted A1)
   * - 3
     - A2's op-amp inputs follow (o1 + vref) / 2 over 0.8 to 2.0 V, beyond
       either pair alone at 3.0 V slow_cold.
     - Blocks nl_5m and nl_500k
     - Complementary input stage in the shared op-amp.
     - ``linearity`` at every corner
   * - 4
     - At code 24 a range change from 500 kOhm to 5 MOhm with 1 uA flowing
       rails o1 and can park vc above A1's input range.
     - Dead state
     - A1's extended input range and recovery without latching.
     - ``function``: clamp error after the overload
   * - 5
     - At vc = vref +- 150 mV and 3.0 V the +-1.2 V full scale needs o1 at
       2.75 or 0.05 V.
     - Full scale holds only at a 0 mV command at 3.0 V
     - None at 3.0 V. The linearity row stays at a 0 mV command.
     - ``make fullscale_sweep`` (doc/fullscale_sweep.rst): A1's output
       reaches within 20 to 40 mV of the rails, so the full 1.2 V holds at
       every command, supply and corner, with 14 mV of linear range to spare
       at -150 mV and 3.0 V
   * - 6
     - With Rf's r1 terminal on o1, the kit's substrate voltage coefficient
       gives 0.064% of endpoint error on the 5 MOhm range.
     - Degrades nl_5m
     - r1 on pip in the schematic and the layout.
     - ``linearity``, and the project row rf_orientation on the netlist of
       the extracted A1
   * - 7
     - A transmission gate near vref has about 69 kOhm / (W/L) at 3.0 V
       slow_cold, so a fraction switch at frac would cut the gain of 1.6 by
       10%.
     - Degrades the 75% condition
     - Fraction and lag switches at A3's summing node, PMOS in their own wells,
       490 Ohm fraction switch (0.2% of R3b) at slow_cold.
     - ``comp_step`` prints the compensation actually set
   * - 8
     - ngspice drops Rf's temperature coefficient, so Rf at slow_cold is 22.7%
       above its simulated value and its noise is misjudged.
     - Degrades function and noise margins
     - The function row allows 25%. The noise generator is scaled by the kit's
       tc1 and tc2 at the corner temperature.
     - ``noise`` and ``function`` at every corner
   * - 9
     - With compensation on, A2 and A4 add to the pipette offset through the
       fraction path.
     - Minor, the row is taken with compensation off
     - Offset budget of 1.2 mV for A1 and 0.5 mV for each op-amp. The bench
       also prints the offset at code 24.
     - ``offset``, figure vos_comp_mv over the 30 samples, reported in
       the datasheet (sigma 3.0 mV at code 24)
   * - 10
     - The lag capacitors need 30 to 150 pF of MIM.
     - Minor, area is reported
     - R3f stays at 400 kOhm for the noise at vc, with 30 to 125 pF of lag
       capacitance (61,600 um2 of single MIM).
     - Area in the datasheet: A1 from its layout, the other blocks as the
       summed device area of their netlists (an estimate)

Three facts were found while the plan was written. A4 must invert, or A3's
inversion makes Rcomp negative. The kit's res_xhigh_po body is silent in
``.noise``, so the noise bench adds its thermal current as a generator. A fixed
lag cannot follow the +-27% RC spread between corners, so the lag is a trim.

3. Second review of the plan
============================

A second reading of the plan raised the four cases below. Each was checked
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At range 0 and code 63 the open fraction switch's far side follows
       frac over 1.18 V. A PMOS with its well on one side forward-biases, and
       the pipette moved 176 mV at negative full scale in ``function`` at tt.
     - Major, a wrong clamp with compensation off
     - The fraction, lag and range switches are two PMOS in series with their
       wells on the common node. The same run gives 0.25 mV.
     - ``function``: clamp error at range 0, code 63 and both full-scale
       currents
   * - 2
     - A2's inputs cross from one pair of the complementary stage to the other
       within the full-scale sweep, so the pairs' mismatch appears at iout. In
       30 fixed-seed samples of A2 alone the endpoint error exceeds 1.2 mV in
       3 samples at slow and 2 at slow_cold (largest 1.59 mV), and in none at
       tt (largest 0.60 mV).
     - Major at slow and slow_cold
     - A 150 kOhm tap from each of A2's inputs to vss holds them at
       0.75 (o1 + vref) / 2, 0.6 to 1.5 V, so only the PMOS pair works in A2
       (section 6).
     - Project rows nl_5m_mismatch and nl_500k_mismatch, 30 samples at tt,
       slow and slow_cold
   * - 3
     - The code chosen from the gain from iout to vc leaves out Rf, so at a
       corner with Rf 20% off the compensation is 60% or 90% of the cell.
     - Major for the comp rows
     - The step bench measures Rcomp as the change in vc per ampere of
       pipette current, picks the code nearest 3.0 MOhm and prints its ratio
       to 4 MOhm.
     - ``comp_step``, figures rcomp_mohm and comp_pct
   * - 4
     - The noise, bandwidth and phase-margin rows bind on the extracted A1,
       but the benches simulate the schematic. Added capacitance at pip
       escapes them.
     - Major once A1 is drawn
     - A1 is drawn by ``layout/a1.tcl``, and every channel bench simulates
       the extracted A1 (capacitance only).
     - ``signoff/a1.toml`` (DRC, LVS, A1's phase margins at every corner) and
       every row of ``signoff/hauclamp.toml``

4. Review of the changed lag trim
=================================

The lag trim was changed after the transistor runs of the compensated step
(design_notes.rst, section 6.1). The lag runs from 12.4 to 25.0 us in steps of
1.8 us, and the search takes the smallest code whose pipette has settled,
with no added code. A reviewer with the specification and the changed plan
ran ``comp_step`` at tt, slow and fast with extra capacitance at pip and a
continuously variable lag. The table below lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fast, lag code 5 is the first settled code and code 4 rings. A
       channel trimmed there and then given 0.6 pF more at pip overshoots by
       15.2% with A1 at its rail for 17 us. Cooling by 10 K after the trim
       moves the edge by about as much as 0.17 pF, which ngspice cannot show
       because it drops Rf's temperature coefficient.
     - Major for use. No row fails at the condition of the trim.
     - Built with the six-bit trim of section 5. The search takes the first
       code that settles with the cell's admittance raised by 5%.
     - Project rows comp_drift_tau and comp_drift_overshoot, 0.25 pF more at
       pip after the trim, at every corner
   * - 2
     - At slow the settled edge lies between 16.4 and 16.9 us and 10% of
       overshoot is reached at about 19.35 us, while one code is 2.3 us. One
       code passes, with 0.4 us to spare.
     - Major, the slow row rests on a narrow window
     - Built as six lag bits in steps of 0.60 us nominal (0.81 us at slow),
       after the review of section 5.
     - ``comp_step`` at every corner, and the full scan of every code in
       ``lag_scan.rst``
   * - 3
     - At fast the search decision hangs on a second swing close to the 1 mV
       threshold (0.76 mV in the bench, 1.13 mV with a longer transient), so
       code 5 or 6 can be chosen.
     - Minor, both codes meet the rows
     - The search prints its reversal count for every code with each run.
     - ``comp_step`` log
   * - 4
     - At fast the top code is 18.5 us against 15.8 us chosen, which leaves
       about 0.9 pF of electrode above the nominal 5 pF.
     - Minor, the specification fixes the electrode at 5 pF
     - The top code is 38.1 us at fast with six bits, and a 10 pF electrode
       is trimmed at code 55. The datasheet will state the range.
     - Project rows comp_wide_ringing and comp_wide_rail. ``datasheet`` in
       ``signoff/pending``

The reviewer found the lag arithmetic sound against the kit's corner spread
(+29.5% at 70 C, -25% at fast), found both rows held with 0.17 pF more at pip
(the plan's extraction allowance), and found A1's output within 0.34 to
2.37 V at the trimmed codes with no time at the rail. slow_cold, the crossings,
A3's phase margin with the new capacitors, vc noise and mismatch were not part
of that review. They are covered by the sign-off benches.

5. Review of the revised lag plan
=================================

The plan was revised after the first transistor build, with a wider and finer
lag, a margin referred to the loop and a bisection search. A reviewer with
the specification, the revised plan and the kit notes worked the cases below
by hand, and one case comes from a run of the first build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A cell with Rcomp * (Ce + Cp) near 26 us oscillated rail to rail at
       every lag code at fast, because the top code was 25 us nominal and
       about 19 us at fast.
     - The channel serves only cells near the specification's
     - Six lag bits reach 49.8 us nominal (38.1 us at fast), so every
       Rcomp * (Ce + Cp) up to twice the specification's is trimmed.
     - Project rows comp_wide_ringing and comp_wide_rail, the specification's
       cell behind a 10 pF electrode at 75%, at every corner
   * - 2
     - At slow a 0.5 pF margin and one step of 1 us do not fit between the
       settled edge and 10% of overshoot. A margin of fraction codes fails
       too, because one code is 3.6 to 4.8% of Rcomp.
     - Blocks comp_overshoot at slow
     - A 0.25 pF margin referred to the loop as 5% more admittance, steps of
       0.60 us nominal, and a search that fails when no code meets both.
     - Project rows comp_drift_tau and comp_drift_overshoot at every corner
   * - 3
     - A 45 us top code cannot trim 6 MOhm * 6.0 pF (36 us) at fast once the
       margin is added.
     - Moderate, finding 1 stays open
     - The top code is 49.8 us nominal. The search fails rather than return
       the top code.
     - The same rows as finding 1, and the search tests in
       ``test_measure.py``
   * - 4
     - A2's output noise divided by Rf is part of the input noise. Its four
       resistors give about 1.7 pA rms, and a native input pair near
       100 nV/rtHz would raise the slow figure to about 7.4 pA.
     - Moderate, eats the stretch row's margin
     - Not part of the lag revision. A2's amplifier stays near 30 nV/rtHz
       averaged over 10 Hz to 10 kHz.
     - ``noise`` at every corner (6.59 pA at slow)
   * - 5
     - A finer trim searched code by code, a second scan for the margin and
       both polarities need about 130 channel transients a corner, beyond
       CI's 30 minutes.
     - Moderate, breaks the CI time
     - Bisection from the code whose measured lag is nearest Rcomp * C, in
       one ngspice process a corner, with the full scan as ``make lag_scan``.
     - Wall time of ``comp_step`` (design_notes.rst, section 5.8)

The reviewer found A3's loop sound with 100 pF or more of lag, and the
command path's slew and settling sound. ``a3_loop`` runs every one of the 64
lag codes at every corner.

6. Review of A2's taps, the lag implementation and the gain correction
======================================================================

A2's input was changed to take the op-amp's handover out of its sweep, the
lag was built with six bits, and the gain error was corrected for Rf's
temperature coefficient. A reviewer with the specification, the plan and the
changed plan broke it with runs of the project's benches on the schematics
(before A1 was extracted) and decks of its own. The table below lists the
findings that it could show.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the taps, 2 of 30 fixed-seed samples of ``linearity`` at
       slow_cold land one sweep point on Rf's false solution (pip at
       -5.27 kV), which reads 183% and 200%. The bench checked the operating
       point only before the sweep.
     - Blocks nl_5m_mismatch and nl_500k_mismatch at slow_cold
     - Every sweep point is checked (pip within 10 mV of vref, 13 points). A
       sweep that fails is run again from the other end, and the bench fails
       if that fails too.
     - ``linearity`` with 30 samples at tt, slow and slow_cold
   * - 2
     - The taps raise A2's noise gain from 2 to 2.67 and cut bw_500k by 17 to
       21%, to 210.6 kHz at slow against the 200 kHz row.
     - Degrades a margin
     - The shared op-amp's Miller capacitor goes from 12 to 9 units, and
       A4's Cfb from 0.3 to 0.5 pF to keep its margin at code 0.
     - ``bandwidth`` and ``a2_loop``, ``a4_loop`` at every corner
   * - 3
     - Settling is not monotonic in the lag code for the 10 pF electrode. At
       slow codes 18 and 19 ring, 20 settles, 21 and 22 ring and 23 on
       settle. A bisection can return code 20, which gives 20.8% overshoot
       and 35 us of A1 at its rail.
     - Blocks the wide-electrode rows at slow
     - A code is taken only when the next two codes settle too, and the
       search goes on above any that rings.
     - ``test_search_passes_over_a_lone_settled_code`` and
       ``comp_step`` at every corner
   * - 4
     - Every settled code of the 10 pF electrode overshoots by 15 to 17% at
       slow, so a search that fails above 10% cannot trim it.
     - Blocks the wide rows as first written
     - The overshoot test applies to the specification's cell only. The wide
       rows bound ringing and A1's rail time, and print tau and overshoot.
     - Project rows comp_wide_ringing and comp_wide_rail
   * - 5
     - The op-amp's handover is spread over 1.46 to 1.82 V at slow_cold
       (1% to 90% of the NMOS pair's share), centred at 1.69 V, so at A2's
       top input of 1.50 V the NMOS pair carries 2.5%.
     - Minor, the worst sample at slow_cold reads 0.0137% in the reviewer's
       runs
     - None. The figure is corrected here and in design_notes.rst.
     - ``linearity`` mismatch rows
   * - 6
     - Each channel draws 3.5 uA from vref at zero signal through A2's taps
       (8 to -1 uA over full scale), 1.75 mA for 500 channels.
     - Minor, an integration figure
     - Stated in the pin table.
     - README pin table
   * - 7
     - The A1 and A3 loop benches modelled A2's input as 200 kOhm and
       100 kOhm to vref, where it is now 160 kOhm to 0.84 V.
     - Minor
     - Both benches load their amplifier with A2's tapped network.
     - ``a1_loop``, ``a3_loop``
   * - 8
     - The noise row is worst at lag code 0, where vc's noise is least
       filtered (6.82 pA at slow against 6.58 pA at code 63).
     - Minor
     - ``noise`` runs at lag code 0.
     - ``noise`` at every corner

The reviewer found the handover out of A2's range, A2's share of the noise
near the plan (1.98 pA at tt and 2.21 pA at slow), A2's loop margin higher,
the lag spread over the corners (1.306 of nominal at slow, 0.743 at fast),
A3's margin over the 64 codes (106 degrees or more), the CPU time of the
search, and the gain correction (exact on the 500 kOhm range, 22.75% at
slow_cold) sound. It noted the noise at ff, 3.0 V and 70 C near the stretch
row (7.82 pA). It did not run the extracted A1, mismatch of the compensated
step, the offset with compensation on, or the planted faults.

7. Review of the leak subtraction and the electrode neutralization
=================================================================

The plan beyond the specification adds a leak-subtraction DAC (A5), an
electrode-capacitance neutralization (C-fast, A6) with its own injection
capacitor, and an order in which a user sets the three compensations. One
reviewer with the specification, the whole plan, the earlier findings and the
reference paper worked it by reading, by hand calculation and by running the
project's fitted model (no SPICE). The findings are numbered on from the
fifteen of the plan's earlier reviews. The leak subtraction is built, and
C-fast is not, so the findings that need it name the C-fast runs that will
cover them, and ``signoff/pending`` lists C-fast.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - With the electrode neutralized, the membrane follows
       1 / (1 + s (tau_r + tau_L) + s^2 tau_s tau_L). At the shortest lag of
       today's range (12 us) the damping is 0.59, and the model overshoots by
       14.0% at tt, 15.8% at slow and 11.4% at fast, worse at every longer
       code, so no lag code meets comp_overshoot once C-fast is set.
     - Blocks the compensated step with C-fast on
     - With C-fast on the lag reaches down to about 0.5 us nominal in steps
       of about 0.25 us, and the lag search starts from Rcomp times the
       capacitance left over. The compensated-step rows are kept at C-fast
       code 0 and at the searched code.
     - ``comp_cfast`` and ``comp_cfast_wide``: project rows comp_80_tau,
       comp_80_overshoot and comp_wide_cfast_overshoot at every corner
       (section 8 for the search rule). comp_80_tau misses at fast by
       0.08 us and stands in ``signoff/pending``.
   * - 17
     - With the seal current still in iout, the C-fast search's zero-charge
       rule lands about G tau_eff from the electrode, 0.15 to 0.19 pF for the
       specification's seal. Subtracting the whole cell's 19.6 nS (code 31)
       at a -80 mV hold with 75% compensation leaves the membrane 3.0 mV
       short, against 1.7 mV beyond with no subtraction and 0.8 mV short with
       the seal alone (code 16).
     - Degrades a margin
     - The leak is set first, before break-in, with the electrode and the
       seal alone at the pipette and the compensation off, and stays for the
       whole cell. C-fast follows with the seal subtracted, then Rs and the
       lag after break-in.
     - The leak search in ``leak`` (project row leak_residual at every
       corner) and in ``comp_step``, which prints the membrane's error at the
       -80 mV hold with the leak at code 0 and at the searched code, and
       ``comp_cfast``, which searches C-fast with the seal subtracted
       (project row cfast_residual).
   * - 18
     - Six bits of at most 0.2 pF reach at most 12.8 pF, and the driver's
       swing of vref +- 1.2 V allows alpha of 2.67 at most, so Cinj must be
       at least 6.4 pF. With Cinj = 5 pF the range stops at 8.3 pF, short of
       the 10.7 pF of the project's 10 pF electrode.
     - Blocks the wide-electrode rows with C-fast on
     - Cinj between 7 and 10 pF, at least 11 pF neutralized at the low MIM
       corner, and a seventh bit if six cannot give both range and step.
     - Seven bits and a 10.0 pF array with k = 7/5 (section 8, finding 40).
       ``comp_cfast_wide``: project row comp_wide_cfast_overshoot at every
       corner.
   * - 19
     - With the compensation on at code 24, each op-amp's offset reaches vc
       with a gain of 3.6 (A3), about 2.8 (A4), about 1.7 (A2 with Rw) and
       about 0.2 (A5), not the 0.6 once assumed for A2 and A4. With A1's
       0.94 mV and 0.5 mV an op-amp, the pipette offset sigma is about
       2.6 mV, near the 3.00 mV measured.
     - Minor, the specification's row names no mode
     - The offset is held to 3 mV with every mode set, and the op-amp's own
       offset sigma is brought toward 0.36 mV, A3's and A4's first, for a
       third in hand.
     - Project row offset_modes (compensation at code 24, leak at code 16,
       30 fixed-seed samples at tt, C-fast at code 49), with the attempts in
       design_notes.rst. It misses at 3.07 mV and stands in
       ``signoff/pending``.
   * - 20
     - At the searched C-fast code vc's 1.89 pA through the electrode
       cancels, but A6's output noise times alpha (1.57 for the
       specification's electrode with Cinj = 10 pF, 1.7 pA at 30 nV/rtHz)
       and a gain resistor near one ladder unit (about 2.1 pA) take its
       place: 2.7 pA against 2.2 pA at code 0.
     - Minor, no row
     - The plan claims no noise saving. In the switched array only the units
       on vn carry A6's noise, none at code 0, and the noise bench prints the
       figure at code 49.
     - ``noise``: project row noise_5m_cfast (in_rms_cfast_pa) at every
       corner, 5.8 to 7.1 pA against 12 pA
   * - 21
     - The fitted model has one capacitance at pip. Run with a negative
       electrode for an over-neutralized C-fast, it is unstable at every
       code, even with the compensation off, because A1's loop then sees a
       negative capacitance. In the circuit vn is driven from vc, so A1's
       loop sees Cinj as a positive capacitance to ground and only the
       command path sees the net capacitance.
     - Misleads the choice of Cinj
     - The model keeps A1's loop load (Ce + Cp + Cinj) apart from the net
       capacitance of the command path (Ce + Cp - (alpha - 1) Cinj).
     - ``model``: the model's C-fast trim at 80% against the same codes on
       the transistors, and the A1 share with Cinj in place (project row
       model_a1_noise)

The reviewer found the leak subtraction's polarity and range (0 to 39.4 nS
in 0.625 nS steps), A2's balance with Rw and its match, the negative gain of
the leak loop, Rw's noise (about 0.55 pA before the root-sum), the power
(about 2.0 mW at tt with both new amplifiers), the noise at C-fast code 0
with Cinj = 10 pF (about 7.0 pA at slow), A1's margin and bw_500k with Cinj,
and the CI time of searches inside the step bench's own ngspice process sound.

8. Review of the electrode neutralization as built
==================================================

Section 7.2 of the plan drew A6 as the shared op-amp with the mdac in a
non-inverting arrangement. Before any of it was drawn, a first change to that
section (A6's ladder with switches that work at vc, A6's own amplifier, a
seventh C-fast bit and the lag bank with C-fast on) went to one reviewer with
the specification, the whole plan, the earlier findings and the landed
netlists. The reviewer broke it with decks of its own on the landed cells and
runs of the fitted model. The revision that answered its findings went to a
second reviewer on the same terms, whose findings are 37 to 40. The first cut
of A6 was drawn while the second review ran, and its findings were applied to
it afterwards. The table below lists both reviews' findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - An R-2R alpha network of 200 kOhm units with a 400 kOhm Rfb has a
       corner of 1 to 3 MHz (slow_cold, ideal amplifier, transmission gates),
       and a driver fast enough for a 10 MHz closed loop at code 127 keeps
       about 1 degree of margin at code 0.
     - Blocks every row, because Cinj is on pip at every code
     - A6 is a fixed-gain driver, vn = vref + (12/5)(vc - vref), and the code
       switches binary groups of a 128-unit MIM array between vn and vc, so
       the driver's loop does not depend on the code.
     - ``a6_loop`` (pm_a6 at every one of the 128 codes, closed-loop
       bandwidth printed) and the C-fast rows of ``comp_step``
   * - 33
     - With the 20 fixed lag units out and no lag bit set, only parasitics
       stay across R3f, and A3 has 43.0 degrees at fast with the compensation
       off.
     - Blocks pm_a3 at fast
     - A half unit stays across R3f in both modes, so the lag with C-fast on
       is 0.3 * (code + 1) us nominal.
     - ``a3_loop`` at every lag code in both modes
   * - 34
     - Capacitors switched out of the lag bank keep their charge, and when C-fast
       is switched off after a hold change vc steps by 40 to 70 mV (model).
     - Degrades a margin
     - The free plate of every switched-out capacitor is held at vref through
       a high resistance (finding 39).
     - The kick figures in design_notes.rst, section 11
   * - 35
     - With C-fast 1 pF over, the search's lag (code 0) oscillates at tt and
       fast in the model (235 and 275 reversals).
     - Blocks the over-neutralization row at tt and fast
     - With C-fast on each lag trial must also settle with C-fast 1 pF over.
     - Project row cfast_over_ringing at every corner
   * - 36
     - A6's input network loads vref at every C-fast code, which adds to
       finding 28's array current.
     - Minor
     - The driver's 3-unit leg to vref is named among the loads of section
       7.7's reference buffer.
     - Not built. The reference buffer will cover it.
   * - 37
     - A C-fast code change with the compensation on puts
       Cneut * (vc - vref) into pip, and the compensation drives about four
       times that into the cell: 13 to 34 mV at a -80 mV hold, about 0.8 mV a
       code.
     - Blocks a 1 mV mode-change row
     - The C-fast code is changed only with the compensation off, as the
       order of section 7.3 sets it. The datasheet states the rule.
     - The step bench sets C-fast before the compensation is switched on.
       No row holds a code change under the compensation.
   * - 38
     - In C-fast mode the margin trial that scales the whole cell by 5% also
       raises Rcomp / Rs from 0.81 to 0.85 and rings (3 to 4 reversals at lag
       codes 1 to 5, tt), so the search lands where the 80% step overshoots
       11.1%.
     - Blocks the 80% C-fast rows at tt
     - With C-fast on the margin trial adds the 0.25 pF that it stands for at
       pip.
     - Project rows comp_80_tau and comp_80_overshoot at every corner
   * - 39
     - Low-resistance shunts leave about 124 pF from vc to vref in C-fast
       mode, cut A3's crossover by 40% and move the over-neutralized edge by
       two codes at tt.
     - Degrades the 80% margin to zero at tt
     - The free plates are held through a high resistance, which isolates the
       capacitors at A3's crossover.
     - ``a3_loop`` with the bank as built, and the C-fast rows
   * - 40
     - A 6.1 um MIM unit spreads more than the 27.25 um unit (0.863 of tt at
       fast), so 128 units of 78 fF reach 11.42 pF at fast and the wide
       electrode's 1 pF-over trial needs code 130.
     - Blocks the wide-electrode C-fast row at fast
     - The driver's gain rises from 7/3 to 12/5, with Cinj kept at 10.0 pF.
     - ``comp_cfast_wide``: project row comp_wide_cfast_overshoot at fast

Finding 29 of the review of the macro plan (Cinj raises A1's share of the
noise past its 2.0 pA budget in a model that scales A1's whole noise with
the capacitance at pip) bears on this work. The model's A1 block now runs
with the electrode at 5 and 15 pF and keeps the part of A1's noise that does
not grow apart, and the project row model_a1_noise is taken with the whole
array in A1's loop.

The reviewers found these sound: a transmission gate of PMOS 40/0.5 and NMOS
10/0.5 gives 300 to 383 Ohm over 0.8 to 2.0 V at 3.0 V slow_cold, the
seven-bit range and step, A3's output current with the new loads, the switch
in series with the fixed lag units, the noise at C-fast code 0 (the
transmission gates' noise is positive in ``.noise``), the unselected groups'
load on A3 (at most 3.3 pF above A1's loop bandwidth), and the order of the
three searches in the step bench's ngspice processes.

9. Review of the control register plan
======================================

One reviewer had the specification, the whole plan, the earlier findings and
the register's plan (architecture section 7.6), with the built channel's
netlists for cross-checks, and worked by reading and hand calculation.
Finding 26 came up while the plan was written, and finding 27 from a run of
the landed channel. The level shifters, the hold and the register on the
running channel are built next, so findings 24 and 25 name the runs that
will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A parity bit passes a frame slipped by one bit when a chain of
       channels gets equal frames, and comp 24 rotated becomes 48 or 12.
       With sdi stuck high an all-ones frame (comp 63) has good parity, and
       a read-back after a refused load shows the frame sent.
     - High, many channels take a wrong setting silently
     - A 6-bit sync field (101100, whose leading and trailing parts never
       match, so every slip of 1 to 5 bits fails it) and a CRC-8 (0x2F)
       checked at load. Every load copies the setting in use and the sticky
       error flag back into the shift register.
     - ``reg_bench``: rows reg_bench_failures and reg_bench_frames, with
       frames slipped by 1 and 4 bits, all-ones, bad CRC and mid-shift loads
       refused in each of three chained copies. The planted fault
       reg_crc_polynomial.patch is caught by it.
   * - 23
     - sdo launched on the edge that captures the next sdi leaves about
       0.17 ns of hold margin at fast against the sclk skew between
       neighbours.
     - High, a failing hop slips every frame downstream
     - sdo leaves through a falling-edge stage, and the flow times two
       chained copies with the hop.
     - ``reg_flow``: the pair's setup and hold rows at slow and fast with a
       5% derate, and its allowed neighbour skew of about half a clock
       period either way.
   * - 24
     - At power-up the shadow comes up at random, and a hold that lets go
       near 1 V applies range 1 with a comp code above 24 to about a quarter
       of several hundred channels.
     - High
     - A vdd-domain latch holds every level-shifted output low, set by a
       vccd-low detector and the level-shifted rst_n, cleared only by a load
       that passed the frame check (the register's load_passed output).
     - The power-up run of the register on the channel in both supply
       orders, built next. ``reg_reset`` shows that rst_n leaves no output
       unknown.
   * - 25
     - The level shifter sized at vccd 1.60 V with vdd 3.0 V may not flip at
       vccd 1.60 V with vdd 3.6 V on sf.
     - High
     - Size the shifter at that crossing with 3-sigma mismatch and keep the
       crossing as a row.
     - The level shifter's row and the channel's register bench at four
       corners, built next.
   * - 26
     - The register reset to the 5 MOhm range while the hold pulled every
       output low, which is the 500 kOhm range: two quiet states.
     - Minor
     - One quiet state, every code bit 0, on which ctrl keeps the
       compensation off.
     - ``reg_reset`` (no output of the gate netlist unknown after rst_n)
       and ``reg_bench``, whose every reset, one of them in the middle of a
       frame, must show every code and the flag at 0.
   * - 27
     - Switching the compensation on during a -80 mV hold: fon_b's 3.3 V edge
       couples about 1 pC through the 2 x 120/0.5 um fraction switch into
       A3's summing node, and the positive loop turns it into a wrong-way
       kick of the membrane, 3.0 mV at tt with lag code 24.
     - Moderate, every mode change of the compensation disturbs the cell
     - Not mended yet. Moving the switch to frac met the row but opened the
       compensation for iout about 1 V above vref, because the PMOS pair
       then sits at frac's swing. A full-size dummy on the summing node in
       the pair's well met the row but forward-biased the well's junctions
       at full scale (design_notes.rst, section 13). The dummy in a well of
       its own on vdd is the next attempt.
     - ``comp_step``: project row comp_on_kick at every corner, 6.1 to
       7.1 mV with the trimmed lag, in ``signoff/pending``.

10. Findings on the built channel
=================================

The table lists the findings made on the built channel after its sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The loop probe's current ratio had the wrong sign. A3 and the op-amp
       follower read 74 to 97 degrees, truly 11 to 36.
     - High
     - RC1 halved, lead capacitors on A2 and A4.
     - ``a3_loop`` in the channel, ``tests/test_loop_probe.py``
   * - 42
     - Halving RC1 left A3 at C-fast code 1 and A4 with the compensation on
       below 45 degrees at fast.
     - High
     - RC1 in two halves, A4 and A5 keeping both; A3's fixed lag doubled.
     - ``a3_loop`` at C-fast code 1, ``a4_loop`` and ``a5_loop`` in the channel
