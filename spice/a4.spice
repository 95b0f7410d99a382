* =============================================================================
* a4.spice: inverting multiplying DAC, fraction and leak
* =============================================================================

* out is frac (A4) or leak (A5); fb returns the feedback resistor and is
* joined to out above

.subckt a4 vdd vss ib vin vref out fb b0 b1 b2 b3 b4 b5

* ladder and amplifier
* The op-amp's rz is left open, so RC1a and RC1b make 20 kOhm: the zero near
* 0.64 MHz is the phase advance that this loop needs at its 0.5 to 0.6 MHz crossover
* against the summing node's capacitance, which Cfb alone cannot give without
* slowing frac.
xdac    vdd vss vin  vref sum b0 b1 b2 b3 b4 b5  mdac
xamp    vdd vss ib vref sum out rz cc              opamp

* Rfb and Cfb, a drawn leaf
xfb     vss fb sum                                 a4_feedback

.ends a4
