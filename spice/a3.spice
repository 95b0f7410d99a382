* =============================================================================
* a3.spice: compensation summer with the trimmed lag
* =============================================================================

* out is vc; fb returns the feedback network and is joined to out above

.subckt a3 vdd vss ib vclamp frac vref out fb fon_b
+ lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b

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

* -----------------------------------------------------------------------------
* Lag bank
* -----------------------------------------------------------------------------

* Lag capacitors across R3f, one 27.25 um MIM unit throughout (1.50 pF at tt,
* 0.60 us with R3f). The half unit xch stays in every mode, because with C-fast
* on and no bit set A3 would keep too little feedback capacitance for its
* margin at fast. ctrl selects the others for 12.3 + 0.6 * code us with C-fast
* off and 0.3 + 0.15 * code us with C-fast on. The half and quarter units are
* 13.55 and 6.7 um long, a little short of a half and a quarter of 27.25 um,
* because the plate perimeter adds capacitance of its own. The bottom plates
* (c1, metal3) are on fb, so their substrate capacitance loads A3's output
* rather than the summing node.
xch     sum    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=13.55 mf=1  m=1
xcq     clq    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=6.7   mf=1  m=1
xchs    clh    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=13.55 mf=1  m=1
xc1     cl1    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=1  m=1
xc2     cl2    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=2  m=2
xc4     cl4    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=4  m=4
xc8     cl8    fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=8  m=8
xc16    cl16   fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=16 m=16
xc32    cl32   fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=32 m=32
xc20    cl20   fb   sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=20 m=20

* Series switches, the fraction switch's pair with the wells on the middle
* node. Each width follows its capacitor at 2 um a unit, which keeps Ron * C
* near 50 ns at 3.0 V slow_cold.
* quarter unit, 0.5/0.5 pair 120 kOhm
xmsqa   clq    lswq_b  sqmid  sqmid  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsqb   sum    lswq_b  sqmid  sqmid  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second half unit, 60 kOhm
xmsha   clh    lswh_b  shmid  shmid  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshb   sum    lswh_b  shmid  shmid  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 unit, 30 kOhm
xms1a   cl1    lsw1_b  s1mid  s1mid  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1b   sum    lsw1_b  s1mid  s1mid  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 units, 15 kOhm
xms2a   cl2    lsw2_b  s2mid  s2mid  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2b   sum    lsw2_b  s2mid  s2mid  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 units, 7.5 kOhm
xms4a   cl4    lsw4_b  s4mid  s4mid  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms4b   sum    lsw4_b  s4mid  s4mid  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 units, 3.7 kOhm, two fingers
xms8a   cl8    lsw8_b  s8mid  s8mid  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xms8b   sum    lsw8_b  s8mid  s8mid  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 16 units, 1.9 kOhm, four fingers
xms16a  cl16   lsw16_b s16mid s16mid sky130_fd_pr__pfet_g5v0d10v5 w=32  l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xms16b  sum    lsw16_b s16mid s16mid sky130_fd_pr__pfet_g5v0d10v5 w=32  l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 32 units, 0.93 kOhm, eight fingers
xms32a  cl32   lsw32_b s32mid s32mid sky130_fd_pr__pfet_g5v0d10v5 w=64  l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xms32b  sum    lsw32_b s32mid s32mid sky130_fd_pr__pfet_g5v0d10v5 w=64  l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* 20 fixed units, 1.5 kOhm, five fingers
xms20a  cl20   lsw20_b s20mid s20mid sky130_fd_pr__pfet_g5v0d10v5 w=40  l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xms20b  sum    lsw20_b s20mid s20mid sky130_fd_pr__pfet_g5v0d10v5 w=40  l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* Shunts hold the free plate of every capacitor that is out at vref, so that
* it returns to the summing node without a kick. Each NMOS shares its series
* pair's gate and conducts while the pair is open. They are kept weak (0.4 to
* 1.7 MOhm at L = 20 from fast to slow), because a plate that is out then
* loads vc near A3's crossover as that resistance rather than as its
* capacitance. The larger capacitors take shorter devices, which keeps Ron * C
* within 25 us at slow.
xmhq    clq    lswq_b  vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhh    clh    lswh_b  vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh1    cl1    lsw1_b  vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh2    cl2    lsw2_b  vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh4    cl4    lsw4_b  vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh8    cl8    lsw8_b  vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh16   cl16   lsw16_b vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh32   cl32   lsw32_b vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmh20   cl20   lsw20_b vref   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wiring estimate, with the summing node routed across the lag array and the
* array's metal3 plates (62,600 um2 at 12.4 aF/um2) on fb
cw_sum  sum    vss  100f
cw_out  out    vss  40f
cw_fb   fb     vss  0.78p

.ends a3
