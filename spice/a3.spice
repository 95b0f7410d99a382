* =============================================================================
* a3.spice: compensation summer with the trimmed lag
* =============================================================================

* out is vc; fb returns the feedback network and is joined to out above

.subckt a3 vdd vss ib vclamp frac vref out fb fon_b
+ lag0_b lag1_b lag2_b lag3_b lag4_b lag5_b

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

* Lag capacitors across R3f, one 27.25 um MIM unit throughout (1.50 pF at tt,
* 0.60 us with R3f). The fixed 20 units give 12.0 us and the bits add 1 to 32
* units, up to 49.8 us at code 63. The bottom plates (c1, metal3) are on fb, so
* their substrate capacitance loads A3's output rather than the summing node.
xc0     sum    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=20 m=20
xc1     cl0    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=1  m=1
xc2     cl1    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=2  m=2
xc3     cl2    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=4  m=4
xc4     cl3    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=8  m=8
xc5     cl4    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=16 m=16
xc6     cl5    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=32 m=32

* Lag switches, the fraction switch's series pair with the wells on the middle
* node. Each bit's width follows its capacitor at 2 um a unit, which keeps
* Ron * C at 50 ns at 3.0 V slow_cold, a fifteenth of the 0.75 us step there.
* bit 0, 1 unit, 2/0.5 pair 30 kOhm
xml0a   cl0    lag0_b l0mid l0mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml0b   sum    lag0_b l0mid l0mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1, 2 units, 15 kOhm
xml1a   cl1    lag1_b l1mid l1mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1b   sum    lag1_b l1mid l1mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2, 4 units, 7.5 kOhm
xml2a   cl2    lag2_b l2mid l2mid sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2b   sum    lag2_b l2mid l2mid sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 3, 8 units, 3.7 kOhm, two fingers
xml3a   cl3    lag3_b l3mid l3mid sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xml3b   sum    lag3_b l3mid l3mid sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* bit 4, 16 units, 1.9 kOhm, four fingers
xml4a   cl4    lag4_b l4mid l4mid sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xml4b   sum    lag4_b l4mid l4mid sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* bit 5, 32 units, 0.93 kOhm, eight fingers
xml5a   cl5    lag5_b l5mid l5mid sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xml5b   sum    lag5_b l5mid l5mid sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* wiring estimate, with the summing node routed across the lag array and the
* array's metal3 plates (61,600 um2 at 12.4 aF/um2) on fb
cw_sum  sum    vss  100f
cw_out  out    vss  40f
cw_fb   fb     vss  0.76p

.ends a3
