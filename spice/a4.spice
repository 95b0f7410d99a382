* =============================================================================
* a4.spice: inverting multiplying DAC, fraction and leak
* =============================================================================

* out is frac (A4) or leak (A5); fb returns the feedback resistor and is
* joined to out above

.subckt a4 vdd vss ib vin vref out fb b0 b1 b2 b3 b4 b5

* ladder and amplifier
xdac    vdd vss vin  vref sum b0 b1 b2 b3 b4 b5  mdac
xamp    vdd vss ib vref sum out                    opamp

* Rfb, one ladder unit so that the gain tracks the ladder
xrfb    fb  sum  vss  sky130_fd_pr__res_high_po w=0.69 l=424

* Cfb, 0.5 pF MIM. Rfb and the switch capacitance at sum make a pole near
* 2 MHz that costs 15 degrees at code 0, and Cfb puts a zero against it.
* 0.3 pF left 54.6 degrees at fast with the op-amp's faster compensation.
* Top plate on sum, bottom plate on fb.
xcfb    sum fb        sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1 m=1

.ends a4
