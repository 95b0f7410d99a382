* =============================================================================
* a3.spice: compensation summer with the trimmed lag
* =============================================================================

* out is vc; fb returns the feedback network and is joined to out above

.subckt a3 vdd vss ib vclamp frac vref out fb fon_b lag0_b lag1_b lag2_b

* amplifier
xamp    vdd vss ib vref sum out  opamp

* R3a, command input: 8 units of 50 kOhm, units shared with R3f and R3b for a 1.6 ratio
xra1    vclamp ra1  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xra2    ra1    ra2  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xra3    ra2    ra3  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xra4    ra3    ra4  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xra5    ra4    ra5  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xra6    ra5    ra6  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xra7    ra6    ra7  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xra8    ra7    sum  vss  sky130_fd_pr__res_high_po w=1 l=152.7

* R3f, 400 kOhm, sets the vc noise against the lag capacitor area
xrf1    fb     rf1  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf2    rf1    rf2  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf3    rf2    rf3  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf4    rf3    rf4  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf5    rf4    rf5  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf6    rf5    rf6  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf7    rf6    rf7  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrf8    rf7    sum  vss  sky130_fd_pr__res_high_po w=1 l=152.7

* R3b, fraction input: 5 units, 250 kOhm
xrb1    frac   rb1  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrb2    rb1    rb2  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrb3    rb2    rb3  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrb4    rb3    rb4  vss  sky130_fd_pr__res_high_po w=1 l=152.7
xrb5    rb4    fsw  vss  sky130_fd_pr__res_high_po w=1 l=152.7

* Fraction switch at the summing node. Two PMOS in series with their wells on
* the middle node, because the fsw side follows frac over +-1.2 V while open
* and a well tied to either end would forward-bias. 2 x 120/0.5 gives 490 Ohm,
* 0.2% of R3b, at 3.0 V slow_cold.
xmf1    fsw    fon_b fmid fmid sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmf2    sum    fon_b fmid fmid sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* Lag capacitors across R3f. The fixed 17 units of 30 um MIM give 12.4 us, and
* the trimmed 47 um units add 1.8 us a step up to 25.0 us, so that one step
* stays below the width of the overshoot window at every corner.
xc0     fb     sum  sky130_fd_pr__cap_mim_m3_1 w=30   l=30   mf=17 m=17
xc1     fb     cl0  sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3 mf=1  m=1
xc2     fb     cl1  sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3 mf=2  m=2
xc3     fb     cl2  sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3 mf=4  m=4

* Lag switches, same series pair as the fraction switch. 20/0.5 keeps
* Ron * C below 0.3 us against a lag of 12 us or more.
xml0a   cl0    lag0_b l0mid l0mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xml0b   sum    lag0_b l0mid l0mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xml1a   cl1    lag1_b l1mid l1mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xml1b   sum    lag1_b l1mid l1mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xml2a   cl2    lag2_b l2mid l2mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xml2b   sum    lag2_b l2mid l2mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* wiring estimate
cw_sum  sum    vss  60f
cw_out  out    vss  40f

.ends a3
