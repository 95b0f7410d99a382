* =============================================================================
* a4.spice: inverting multiplying DAC, fraction and leak
* =============================================================================

* out is frac (A4) or leak (A5); fb returns the feedback resistor and is
* joined to out above

.subckt a4 vdd vss ib vin vref out fb b0 b1 b2 b3 b4 b5

* ladder and amplifier
xdac    vdd vss vin  vref sum b0 b1 b2 b3 b4 b5  mdac
xamp    vdd vss ib vref sum out                    opamp

* Rfb and Cfb, a drawn leaf
xfb     vss fb sum                                 a4_feedback

.ends a4
