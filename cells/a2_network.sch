v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
a2_network.sch: matched resistors of the difference amplifier
=============================================================} -400 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=o1}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=vc}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=leak}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=inp}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=inn}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=fb}
T {Difference network} -40 -320 0 0 0.5 0.5 {}
L 4 -40 -290 2200 -290 {}
T {Every resistor here is made of one drawn unit, 50 kOhm, w = 1 um, so that each ratio rests on unit matching.
L is what the drawn snake of 2 x 76.01 um extracts. The units of every resistor share one centre in one array.} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R1a W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=o1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=r1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l3 lab=vss}
T {R1, 100 kOhm, two units} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 -120 0 0 {name=R1b W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l4 lab=r1}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l6 lab=vss}
T {second unit of R1} 320 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -120 0 0 {name=R2a W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l8 lab=r2}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l9 lab=vss}
T {R2, pair of R1 to vref} 600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 -120 0 0 {name=R2b W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -150 0 0 {name=l10 lab=r2}
C {devices/lab_pin.sym} 840 -90 0 0 {name=l11 lab=vref}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l12 lab=vss}
T {second unit of R2} 880 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -120 0 0 {name=R3a W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l13 lab=vc}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l14 lab=r3}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l15 lab=vss}
T {R3, pair of R1 from vc} 1160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -120 0 0 {name=R3b W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l16 lab=r3}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l18 lab=vss}
T {second unit of R3} 1440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 -120 0 0 {name=R4a W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 1680 -90 0 0 {name=l20 lab=r4}
C {devices/lab_pin.sym} 1660 -120 0 0 {name=l21 lab=vss}
T {R4, pair of R2 to the output} 1720 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 -120 0 0 {name=R4b W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l22 lab=r4}
C {devices/lab_pin.sym} 1960 -90 0 0 {name=l23 lab=fb}
C {devices/lab_pin.sym} 1940 -120 0 0 {name=l24 lab=vss}
T {second unit of R4} 2000 -80 0 0 0.2 0.2 {}
T {Leak input} -40 20 0 0 0.5 0.5 {}
L 4 -40 50 2200 50 {}
T {Rw = 5 R sets w = R / Rw = 0.2, so that code 63 subtracts 39.4 nS on the 5 MOhm range. Its match on inn returns to vref,
where the leak input rests at code 0, and keeps the gains from o1 and vc equal.} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=Rw1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l25 lab=leak}
C {devices/lab_pin.sym} 0 250 0 0 {name=l26 lab=rw1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l27 lab=vss}
T {Rw, 500 kOhm, ten units} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 220 0 0 {name=Rw2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l28 lab=rw1}
C {devices/lab_pin.sym} 220 250 0 0 {name=l29 lab=rw2}
C {devices/lab_pin.sym} 200 220 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 220 0 0 {name=Rw3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 190 0 0 {name=l31 lab=rw2}
C {devices/lab_pin.sym} 440 250 0 0 {name=l32 lab=rw3}
C {devices/lab_pin.sym} 420 220 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 220 0 0 {name=Rw4 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 190 0 0 {name=l34 lab=rw3}
C {devices/lab_pin.sym} 660 250 0 0 {name=l35 lab=rw4}
C {devices/lab_pin.sym} 640 220 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 220 0 0 {name=Rw5 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 190 0 0 {name=l37 lab=rw4}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=rw5}
C {devices/lab_pin.sym} 860 220 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 220 0 0 {name=Rw6 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l40 lab=rw5}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l41 lab=rw6}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 220 0 0 {name=Rw7 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l43 lab=rw6}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l44 lab=rw7}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 220 0 0 {name=Rw8 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 190 0 0 {name=l46 lab=rw7}
C {devices/lab_pin.sym} 1540 250 0 0 {name=l47 lab=rw8}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 220 0 0 {name=Rw9 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 190 0 0 {name=l49 lab=rw8}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l50 lab=rw9}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 220 0 0 {name=Rw10 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 190 0 0 {name=l52 lab=rw9}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l53 lab=inp}
C {devices/lab_pin.sym} 1960 220 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rm1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l55 lab=vref}
C {devices/lab_pin.sym} 0 430 0 0 {name=l56 lab=rm1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l57 lab=vss}
T {match of Rw, ten units} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 400 0 0 {name=Rm2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l58 lab=rm1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l59 lab=rm2}
C {devices/lab_pin.sym} 200 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 400 0 0 {name=Rm3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 370 0 0 {name=l61 lab=rm2}
C {devices/lab_pin.sym} 440 430 0 0 {name=l62 lab=rm3}
C {devices/lab_pin.sym} 420 400 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 400 0 0 {name=Rm4 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 370 0 0 {name=l64 lab=rm3}
C {devices/lab_pin.sym} 660 430 0 0 {name=l65 lab=rm4}
C {devices/lab_pin.sym} 640 400 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 400 0 0 {name=Rm5 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 370 0 0 {name=l67 lab=rm4}
C {devices/lab_pin.sym} 880 430 0 0 {name=l68 lab=rm5}
C {devices/lab_pin.sym} 860 400 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=Rm6 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l70 lab=rm5}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l71 lab=rm6}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 400 0 0 {name=Rm7 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l73 lab=rm6}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l74 lab=rm7}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 400 0 0 {name=Rm8 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 370 0 0 {name=l76 lab=rm7}
C {devices/lab_pin.sym} 1540 430 0 0 {name=l77 lab=rm8}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 400 0 0 {name=Rm9 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l79 lab=rm8}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l80 lab=rm9}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 400 0 0 {name=Rm10 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 370 0 0 {name=l82 lab=rm9}
C {devices/lab_pin.sym} 1980 430 0 0 {name=l83 lab=inn}
C {devices/lab_pin.sym} 1960 400 0 0 {name=l84 lab=vss}
T {Common-mode taps} -40 540 0 0 0.5 0.5 {}
L 4 -40 570 2200 570 {}
T {150 kOhm from each input to vss holds the inputs near 0.75 (o1 + vref) / 2, 0.6 to 1.5 V over full scale, below the op-amp's
handover to its NMOS pair (1.75 V at 3.0 V slow_cold). Equal taps on both inputs leave out = vref + (o1 - vc) + w (leak - vref).} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 740 0 0 {name=Ta1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 710 0 0 {name=l85 lab=inp}
C {devices/lab_pin.sym} 0 770 0 0 {name=l86 lab=ta1}
C {devices/lab_pin.sym} -20 740 0 0 {name=l87 lab=vss}
T {tap on inp, three units} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 740 0 0 {name=Ta2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 710 0 0 {name=l88 lab=ta1}
C {devices/lab_pin.sym} 280 770 0 0 {name=l89 lab=ta2}
C {devices/lab_pin.sym} 260 740 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 740 0 0 {name=Ta3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 710 0 0 {name=l91 lab=ta2}
C {devices/lab_pin.sym} 560 770 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 540 740 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 740 0 0 {name=Tb1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 710 0 0 {name=l94 lab=inn}
C {devices/lab_pin.sym} 900 770 0 0 {name=l95 lab=tb1}
C {devices/lab_pin.sym} 880 740 0 0 {name=l96 lab=vss}
T {pair of the tap on inp} 940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 740 0 0 {name=Tb2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 710 0 0 {name=l97 lab=tb1}
C {devices/lab_pin.sym} 1180 770 0 0 {name=l98 lab=tb2}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 740 0 0 {name=Tb3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 710 0 0 {name=l100 lab=tb2}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1440 740 0 0 {name=l102 lab=vss}
T {Lead capacitors} -40 880 0 0 0.5 0.5 {}
L 4 -40 910 2200 910 {}
T {C2 across R2 and C4 across R4 put a zero near 2.3 MHz against the pole that the op-amp's 6 pF of input
capacitance makes with the network near 0.7 MHz. Equal on both sides, so that the difference stays flat.} 0 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1080 0 0 {name=C2 model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1050 0 0 {name=l103 lab=inp}
C {devices/lab_pin.sym} 0 1110 0 0 {name=l104 lab=vref}
T {0.7 pF, top plate on inp} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1080 0 0 {name=C4 model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l105 lab=inn}
C {devices/lab_pin.sym} 280 1110 0 0 {name=l106 lab=fb}
T {pair of C2, top plate on inn} 320 1120 0 0 0.2 0.2 {}
