* =============================================================================
* a6.spice: electrode neutralization, driver and Cinj array
* =============================================================================

* out is vn; fb returns the feedback network and is joined to out above

.subckt a6 vdd vss ib vc vref pip out fb b0 b1 b2 b3 b4 b5 b6

* driver and array
xdrv    vdd vss ib vc sum out                           driver
xarray  vdd vss pip out vc b0 b1 b2 b3 b4 b5 b6         cinj

* Gain of 12/5 about vref, from A3's 50 kOhm unit. With the 6.1 um array units,
* which fall to 0.863 of tt at fast, 12/5 lets code 127 neutralize 12 pF there,
* enough for the 10 pF electrode 1 pF over.
* leg, 5 units to vref, 250 kOhm: draws (vc - vref) / 250 kOhm from vref, 2.2 uA at 0.55 V
xrl1    vref   rl1  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrl2    rl1    rl2  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrl3    rl2    rl3  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrl4    rl3    rl4  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrl5    rl4    sum  vss  sky130_fd_pr__res_high_po w=1 l=152.7
* feedback, 7 units to fb, 350 kOhm
xrf1    sum    rf1  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf2    rf1    rf2  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf3    rf2    rf3  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf4    rf3    rf4  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf5    rf4    rf5  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf6    rf5    rf6  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf7    rf6    fb   vss  sky130_fd_pr__res_high_po w=1 l=152.7

* Cf, 0.13 pF MIM across the feedback units. The summing node carries about
* 0.18 pF of pair gates and resistor bodies, which against 146 kOhm would raise
* the gain from about 6 MHz. Cf holds the divider at 5/12 there. Bottom plate
* on fb.
xcf     sum    fb        sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1 m=1

* wiring estimate
cw_sum  sum    vss  10f

.ends a6
