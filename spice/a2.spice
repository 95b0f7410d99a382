* =============================================================================
* a2.spice: difference amplifier for the current output
* =============================================================================

.subckt a2 vdd vss ib o1 vc vref out fb

* amplifier
xamp  vdd vss ib inp inn out  opamp

* difference network
* Four equal 100 kOhm units (W = 1 um), so gain and vc rejection depend only
* on their matching.
xr1   o1   inp  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xr2   inp  vref vss  sky130_fd_pr__res_high_po w=1 l=306.7
xr3   vc   inn  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xr4   inn  fb   vss  sky130_fd_pr__res_high_po w=1 l=306.7

* wiring estimate
cw_inp  inp  vss  20f
cw_inn  inn  vss  20f

.ends a2
