* =============================================================================
* a2.spice: difference amplifier for the current output
* =============================================================================

.subckt a2 vdd vss ib o1 vc leak vref out fb

* amplifier
xamp  vdd vss ib inp inn out  opamp

* difference network
* Four equal 100 kOhm units (W = 1 um), so gain and vc rejection depend only
* on their matching.
xr1   o1   inp  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xr2   inp  vref vss  sky130_fd_pr__res_high_po w=1 l=306.7
xr3   vc   inn  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xr4   inn  fb   vss  sky130_fd_pr__res_high_po w=1 l=306.7

* leak input
* Rw = 5 R sets w = R / Rw = 0.2, so that code 63 subtracts 39.4 nS on the
* 5 MOhm range. Both Rw are five of the same res_high_po units as R, so that
* w and the balance of the o1 and vc gains rest on unit matching and track
* over temperature and sheet resistance. The match on inn returns to vref,
* where the leak input rests at code 0.
xrw1    leak  rw1  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrw2    rw1   rw2  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrw3    rw2   rw3  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrw4    rw3   rw4  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrw5    rw4   inp  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrm1    vref  rm1  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrm2    rm1   rm2  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrm3    rm2   rm3  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrm4    rm3   rm4  vss  sky130_fd_pr__res_high_po w=1 l=306.7
xrm5    rm4   inn  vss  sky130_fd_pr__res_high_po w=1 l=306.7

* common-mode taps
* 150 kOhm from each input to vss holds the inputs near 0.75 (o1 + vref) / 2,
* 0.6 to 1.5 V over full scale, below the op-amp's handover to its NMOS pair
* (1.75 V at 3.0 V slow_cold), so that only the PMOS pair works here. Equal
* loads on both inputs leave out = vref + (o1 - vc) + w (leak - vref).
* Three 50 kOhm units each, as in A3.
xta1  inp  ta1  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xta2  ta1  ta2  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xta3  ta2  vss  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xtb1  inn  tb1  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xtb2  tb1  tb2  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xtb3  tb2  vss  vss  sky130_fd_pr__res_high_po w=1 l=152.7

* wiring estimate
cw_inp  inp  vss  30f
cw_inn  inn  vss  30f

.ends a2
