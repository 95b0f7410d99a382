v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
a3_network.sch: input resistors and lag bank of A3
==================================================} -400 -860 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -670 0 0 {name=p2 lab=vclamp}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=frac}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=sum}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=fb}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=fon_b}
C {devices/ipin.sym} -400 -490 0 0 {name=p8 lab=lswq_b}
C {devices/ipin.sym} -400 -460 0 0 {name=p9 lab=lswh_b}
C {devices/ipin.sym} -400 -430 0 0 {name=p10 lab=lsw1_b}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=lsw2_b}
C {devices/ipin.sym} -400 -370 0 0 {name=p12 lab=lsw4_b}
C {devices/ipin.sym} -400 -340 0 0 {name=p13 lab=lsw8_b}
C {devices/ipin.sym} -400 -310 0 0 {name=p14 lab=lsw16_b}
C {devices/ipin.sym} -400 -280 0 0 {name=p15 lab=lsw32_b}
C {devices/ipin.sym} -400 -250 0 0 {name=p16 lab=lsw20_b}
T {Input and feedback resistors} -40 -720 0 0 0.5 0.5 {}
L 4 -40 -690 3400 -690 {}
T {Every resistor is a chain of one drawn unit, 50 kOhm, w = 1 um. The drawn snake of 4 x 38.27 um extracts as L = 152.72 um, within 0.02% of L here.
The units of R3a, R3f and R3b are interleaved in one array, because the ratio of R3f to R3a sets the command gain.} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=Ra1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=vclamp}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=ra1}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
T {R3a, command input: 8 units, 400 kOhm, units shared with R3f and R3b for a 1.6 ratio} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=Ra2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l4 lab=ra1}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l5 lab=ra2}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=Ra3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l7 lab=ra2}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l8 lab=ra3}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=Ra4 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l10 lab=ra3}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l11 lab=ra4}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=Ra5 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l13 lab=ra4}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l14 lab=ra5}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=Ra6 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l16 lab=ra5}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l17 lab=ra6}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -500 0 0 {name=Ra7 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -530 0 0 {name=l19 lab=ra6}
C {devices/lab_pin.sym} 1800 -470 0 0 {name=l20 lab=ra7}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -500 0 0 {name=Ra8 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -530 0 0 {name=l22 lab=ra7}
C {devices/lab_pin.sym} 2100 -470 0 0 {name=l23 lab=sum}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=Rf1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l25 lab=fb}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l26 lab=rf1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l27 lab=vss}
T {R3f, 400 kOhm, sets the vc noise against the lag capacitor area} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=Rf2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l28 lab=rf1}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l29 lab=rf2}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=Rf3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l31 lab=rf2}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l32 lab=rf3}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=Rf4 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l34 lab=rf3}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l35 lab=rf4}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=Rf5 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l37 lab=rf4}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l38 lab=rf5}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=Rf6 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l40 lab=rf5}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l41 lab=rf6}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=Rf7 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l43 lab=rf6}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l44 lab=rf7}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -300 0 0 {name=Rf8 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l46 lab=rf7}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l47 lab=sum}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=Rb1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l49 lab=frac}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l50 lab=rb1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l51 lab=vss}
T {R3b, fraction input: 5 units, 250 kOhm} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=Rb2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l52 lab=rb1}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l53 lab=rb2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=Rb3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l55 lab=rb2}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l56 lab=rb3}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=Rb4 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l58 lab=rb3}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l59 lab=rb4}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=Rb5 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 0 {name=l61 lab=rb4}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l62 lab=fsw}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l63 lab=vss}
T {Fraction switch} -40 20 0 0 0.5 0.5 {}
L 4 -40 50 3400 50 {}
T {Two PMOS in series with their wells on the middle node, because the fsw side follows frac over +-1.2 V while open
and a well tied to either end would forward-bias. 2 x 120/0.5 gives 490 Ohm, 0.2% of R3b, at 3.0 V slow_cold.} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=Mf1 L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l64 lab=fsw}
C {devices/lab_pin.sym} 20 190 0 0 {name=l65 lab=fmid}
C {devices/lab_pin.sym} -20 220 0 0 {name=l66 lab=fon_b}
C {devices/lab_pin.sym} 20 220 0 0 {name=l67 lab=fmid}
T {fraction switch, frac side} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 220 0 0 {name=Mf2 L=0.5 W=120 nf=12 mult=1 ad=17.4 pd=123.5 as=20.3 ps=144.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 0 {name=l68 lab=sum}
C {devices/lab_pin.sym} 420 190 0 0 {name=l69 lab=fmid}
C {devices/lab_pin.sym} 380 220 0 0 {name=l70 lab=fon_b}
C {devices/lab_pin.sym} 420 220 0 0 {name=l71 lab=fmid}
T {same as Mf1, sum side} 440 260 0 0 0.2 0.2 {}
T {Lag capacitors} -40 340 0 0 0.5 0.5 {}
L 4 -40 370 3400 370 {}
T {One 27.25 um MIM unit throughout (1.50 pF at tt, 0.60 us with R3f). Ch, two half units, stays in every mode: it is the phase advance that
A3's loop needs against the op-amp's input capacitance with C-fast on and few bits set (one half unit left 40 degrees at fast with
C-fast code 1 and lag 0). ctrl selects the others for 12.6 + 0.6 * code us with C-fast off and 0.6 + 0.15 * code us with C-fast on. The half and quarter units are 13.55 and 6.7 um long, a little short of a half
and a quarter of 27.25 um, because the plate perimeter adds capacitance of its own. The bottom plates (c1, metal3) are on fb, so their
substrate capacitance loads A3's output rather than the summing node.} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 620 0 0 {name=Ch model=cap_mim_m3_1 W=27.25 L=13.55 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 590 0 0 {name=l72 lab=sum}
C {devices/lab_pin.sym} 0 650 0 0 {name=l73 lab=fb}
T {two permanent half units} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 620 0 0 {name=Cq model=cap_mim_m3_1 W=27.25 L=6.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 0 {name=l74 lab=clq}
C {devices/lab_pin.sym} 300 650 0 0 {name=l75 lab=fb}
T {quarter unit} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 620 0 0 {name=Chs model=cap_mim_m3_1 W=27.25 L=13.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 590 0 0 {name=l76 lab=clh}
C {devices/lab_pin.sym} 600 650 0 0 {name=l77 lab=fb}
T {second half unit} 640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 620 0 0 {name=C1 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 590 0 0 {name=l78 lab=cl1}
C {devices/lab_pin.sym} 900 650 0 0 {name=l79 lab=fb}
T {1 unit} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 620 0 0 {name=C2 model=cap_mim_m3_1 W=27.25 L=27.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l80 lab=cl2}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l81 lab=fb}
T {2 units} 1240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 620 0 0 {name=C4 model=cap_mim_m3_1 W=27.25 L=27.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 590 0 0 {name=l82 lab=cl4}
C {devices/lab_pin.sym} 1500 650 0 0 {name=l83 lab=fb}
T {4 units} 1540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 620 0 0 {name=C8 model=cap_mim_m3_1 W=27.25 L=27.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 590 0 0 {name=l84 lab=cl8}
C {devices/lab_pin.sym} 1800 650 0 0 {name=l85 lab=fb}
T {8 units} 1840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 620 0 0 {name=C16 model=cap_mim_m3_1 W=27.25 L=27.25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2100 590 0 0 {name=l86 lab=cl16}
C {devices/lab_pin.sym} 2100 650 0 0 {name=l87 lab=fb}
T {16 units} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 620 0 0 {name=C32 model=cap_mim_m3_1 W=27.25 L=27.25 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 2400 590 0 0 {name=l88 lab=cl32}
C {devices/lab_pin.sym} 2400 650 0 0 {name=l89 lab=fb}
T {32 units} 2440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 620 0 0 {name=C20 model=cap_mim_m3_1 W=27.25 L=27.25 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 2700 590 0 0 {name=l90 lab=cl20}
C {devices/lab_pin.sym} 2700 650 0 0 {name=l91 lab=fb}
T {20 fixed units} 2740 660 0 0 0.2 0.2 {}
T {Series switches} -40 740 0 0 0.5 0.5 {}
L 4 -40 770 3400 770 {}
T {Each pair is the fraction switch's arrangement, two PMOS with their wells on the middle node. Each width follows its
capacitor at 2 um a unit, which keeps Ron * C near 50 ns at 3.0 V slow_cold.} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 940 0 0 {name=Msqa L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l92 lab=clq}
C {devices/lab_pin.sym} 20 910 0 0 {name=l93 lab=sqmid}
C {devices/lab_pin.sym} -20 940 0 0 {name=l94 lab=lswq_b}
C {devices/lab_pin.sym} 20 940 0 0 {name=l95 lab=sqmid}
T {quarter unit, 0.5/0.5 pair 120 kOhm} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=Msqb L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l96 lab=sum}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l97 lab=sqmid}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l98 lab=lswq_b}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l99 lab=sqmid}
T {pair of the above, sum side} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 940 0 0 {name=Msha L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 970 0 0 {name=l100 lab=clh}
C {devices/lab_pin.sym} 380 910 0 0 {name=l101 lab=shmid}
C {devices/lab_pin.sym} 340 940 0 0 {name=l102 lab=lswh_b}
C {devices/lab_pin.sym} 380 940 0 0 {name=l103 lab=shmid}
T {second half unit, 60 kOhm} 400 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1100 0 0 {name=Mshb L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l104 lab=sum}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l105 lab=shmid}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l106 lab=lswh_b}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l107 lab=shmid}
T {pair of the above, sum side} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 940 0 0 {name=Ms1a L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l108 lab=cl1}
C {devices/lab_pin.sym} 740 910 0 0 {name=l109 lab=s1mid}
C {devices/lab_pin.sym} 700 940 0 0 {name=l110 lab=lsw1_b}
C {devices/lab_pin.sym} 740 940 0 0 {name=l111 lab=s1mid}
T {1 unit, 30 kOhm} 760 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1100 0 0 {name=Ms1b L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l112 lab=sum}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l113 lab=s1mid}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l114 lab=lsw1_b}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l115 lab=s1mid}
T {pair of the above, sum side} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 940 0 0 {name=Ms2a L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l116 lab=cl2}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l117 lab=s2mid}
C {devices/lab_pin.sym} 1060 940 0 0 {name=l118 lab=lsw2_b}
C {devices/lab_pin.sym} 1100 940 0 0 {name=l119 lab=s2mid}
T {2 units, 15 kOhm} 1120 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 1100 0 0 {name=Ms2b L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l120 lab=sum}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l121 lab=s2mid}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l122 lab=lsw2_b}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l123 lab=s2mid}
T {pair of the above, sum side} 1120 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 940 0 0 {name=Ms4a L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l124 lab=cl4}
C {devices/lab_pin.sym} 1460 910 0 0 {name=l125 lab=s4mid}
C {devices/lab_pin.sym} 1420 940 0 0 {name=l126 lab=lsw4_b}
C {devices/lab_pin.sym} 1460 940 0 0 {name=l127 lab=s4mid}
T {4 units, 7.5 kOhm} 1480 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1100 0 0 {name=Ms4b L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1130 0 0 {name=l128 lab=sum}
C {devices/lab_pin.sym} 1460 1070 0 0 {name=l129 lab=s4mid}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l130 lab=lsw4_b}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l131 lab=s4mid}
T {pair of the above, sum side} 1480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 940 0 0 {name=Ms8a L=0.5 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l132 lab=cl8}
C {devices/lab_pin.sym} 1820 910 0 0 {name=l133 lab=s8mid}
C {devices/lab_pin.sym} 1780 940 0 0 {name=l134 lab=lsw8_b}
C {devices/lab_pin.sym} 1820 940 0 0 {name=l135 lab=s8mid}
T {8 units, 3.7 kOhm, two fingers} 1840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1100 0 0 {name=Ms8b L=0.5 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l136 lab=sum}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l137 lab=s8mid}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l138 lab=lsw8_b}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l139 lab=s8mid}
T {pair of the above, sum side} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 940 0 0 {name=Ms16a L=0.5 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 970 0 0 {name=l140 lab=cl16}
C {devices/lab_pin.sym} 2180 910 0 0 {name=l141 lab=s16mid}
C {devices/lab_pin.sym} 2140 940 0 0 {name=l142 lab=lsw16_b}
C {devices/lab_pin.sym} 2180 940 0 0 {name=l143 lab=s16mid}
T {16 units, 1.9 kOhm, four fingers} 2200 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 1100 0 0 {name=Ms16b L=0.5 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1130 0 0 {name=l144 lab=sum}
C {devices/lab_pin.sym} 2180 1070 0 0 {name=l145 lab=s16mid}
C {devices/lab_pin.sym} 2140 1100 0 0 {name=l146 lab=lsw16_b}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l147 lab=s16mid}
T {pair of the above, sum side} 2200 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 940 0 0 {name=Ms32a L=0.5 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2540 970 0 0 {name=l148 lab=cl32}
C {devices/lab_pin.sym} 2540 910 0 0 {name=l149 lab=s32mid}
C {devices/lab_pin.sym} 2500 940 0 0 {name=l150 lab=lsw32_b}
C {devices/lab_pin.sym} 2540 940 0 0 {name=l151 lab=s32mid}
T {32 units, 0.93 kOhm, eight fingers} 2560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 1100 0 0 {name=Ms32b L=0.5 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1130 0 0 {name=l152 lab=sum}
C {devices/lab_pin.sym} 2540 1070 0 0 {name=l153 lab=s32mid}
C {devices/lab_pin.sym} 2500 1100 0 0 {name=l154 lab=lsw32_b}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l155 lab=s32mid}
T {pair of the above, sum side} 2560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 940 0 0 {name=Ms20a L=0.5 W=40 nf=5 mult=1 ad=6.96 pd=49.74 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2900 970 0 0 {name=l156 lab=cl20}
C {devices/lab_pin.sym} 2900 910 0 0 {name=l157 lab=s20mid}
C {devices/lab_pin.sym} 2860 940 0 0 {name=l158 lab=lsw20_b}
C {devices/lab_pin.sym} 2900 940 0 0 {name=l159 lab=s20mid}
T {20 fixed units, 1.5 kOhm, five fingers} 2920 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 1100 0 0 {name=Ms20b L=0.5 W=40 nf=5 mult=1 ad=6.96 pd=49.74 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1130 0 0 {name=l160 lab=sum}
C {devices/lab_pin.sym} 2900 1070 0 0 {name=l161 lab=s20mid}
C {devices/lab_pin.sym} 2860 1100 0 0 {name=l162 lab=lsw20_b}
C {devices/lab_pin.sym} 2900 1100 0 0 {name=l163 lab=s20mid}
T {pair of the above, sum side} 2920 1140 0 0 0.2 0.2 {}
T {Shunts} -40 1220 0 0 0.5 0.5 {}
L 4 -40 1250 3400 1250 {}
T {The shunts hold the free plate of every capacitor that is out at vref, so that it returns to the summing node without a kick.
Each NMOS shares its series pair's gate and conducts while the pair is open. They are kept weak (0.4 to 1.7 MOhm at L = 20
from fast to slow), because a plate that is out then loads vc near A3's crossover as that resistance rather than as its capacitance.
The larger capacitors take shorter devices, which keeps Ron * C within 25 us at slow.} 0 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1480 0 0 {name=Mhq L=20 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l164 lab=clq}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l165 lab=vref}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l166 lab=lswq_b}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l167 lab=vss}
T {weak shunt, L = 20} 40 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1480 0 0 {name=Mhh L=20 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l168 lab=clh}
C {devices/lab_pin.sym} 380 1510 0 0 {name=l169 lab=vref}
C {devices/lab_pin.sym} 340 1480 0 0 {name=l170 lab=lswh_b}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1480 0 0 {name=Mh1 L=20 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1450 0 0 {name=l172 lab=cl1}
C {devices/lab_pin.sym} 740 1510 0 0 {name=l173 lab=vref}
C {devices/lab_pin.sym} 700 1480 0 0 {name=l174 lab=lsw1_b}
C {devices/lab_pin.sym} 740 1480 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1480 0 0 {name=Mh2 L=20 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1450 0 0 {name=l176 lab=cl2}
C {devices/lab_pin.sym} 1100 1510 0 0 {name=l177 lab=vref}
C {devices/lab_pin.sym} 1060 1480 0 0 {name=l178 lab=lsw2_b}
C {devices/lab_pin.sym} 1100 1480 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 1480 0 0 {name=Mh4 L=20 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1450 0 0 {name=l180 lab=cl4}
C {devices/lab_pin.sym} 1460 1510 0 0 {name=l181 lab=vref}
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l182 lab=lsw4_b}
C {devices/lab_pin.sym} 1460 1480 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1480 0 0 {name=Mh8 L=20 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1450 0 0 {name=l184 lab=cl8}
C {devices/lab_pin.sym} 1820 1510 0 0 {name=l185 lab=vref}
C {devices/lab_pin.sym} 1780 1480 0 0 {name=l186 lab=lsw8_b}
C {devices/lab_pin.sym} 1820 1480 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 1480 0 0 {name=Mh16 L=10 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1450 0 0 {name=l188 lab=cl16}
C {devices/lab_pin.sym} 2180 1510 0 0 {name=l189 lab=vref}
C {devices/lab_pin.sym} 2140 1480 0 0 {name=l190 lab=lsw16_b}
C {devices/lab_pin.sym} 2180 1480 0 0 {name=l191 lab=vss}
T {shorter for 16 units} 2200 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 1480 0 0 {name=Mh32 L=5 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1450 0 0 {name=l192 lab=cl32}
C {devices/lab_pin.sym} 2540 1510 0 0 {name=l193 lab=vref}
C {devices/lab_pin.sym} 2500 1480 0 0 {name=l194 lab=lsw32_b}
C {devices/lab_pin.sym} 2540 1480 0 0 {name=l195 lab=vss}
T {shorter for 32 units} 2560 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 1480 0 0 {name=Mh20 L=8 W=0.42 nf=1 mult=1 ad=0.122 pd=1.42 as=0.122 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1450 0 0 {name=l196 lab=cl20}
C {devices/lab_pin.sym} 2900 1510 0 0 {name=l197 lab=vref}
C {devices/lab_pin.sym} 2860 1480 0 0 {name=l198 lab=lsw20_b}
C {devices/lab_pin.sym} 2900 1480 0 0 {name=l199 lab=vss}
T {shorter for 20 units} 2920 1520 0 0 0.2 0.2 {}
