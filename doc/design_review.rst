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
     - pip carries 0.5 pF or less besides the electrode. The lag is a 3-bit
       trim from 12.4 to 32.7 us, set by a search on the loop itself.
     - ``comp_step`` lag search at every corner. The extracted pip
       capacitance waits for the A1 layout.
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
     - Full-scale sweep against command and supply, not built yet
   * - 6
     - With Rf's r1 terminal on o1, the kit's substrate voltage coefficient
       gives 0.064% of endpoint error on the 5 MOhm range.
     - Degrades nl_5m
     - r1 on pip in the schematic and the layout.
     - ``linearity``. The terminal order in the extracted netlist waits for
       the A1 layout.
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
     - ``offset``, figure vos_comp_mv
   * - 10
     - The lag capacitors need 30 to 150 pF of MIM.
     - Minor, area is reported
     - R3f of 400 kOhm keeps the lag capacitance at 31 to 80 pF.
     - Area report in the datasheet, not built yet

Three facts were found while the plan was written. A4 must invert, or A3's
inversion makes Rcomp negative. The kit's res_xhigh_po body is silent in
``.noise``, so the noise bench adds its thermal current as a generator. A fixed
lag cannot follow the +-27% RC spread between corners, so the lag is a trim.
