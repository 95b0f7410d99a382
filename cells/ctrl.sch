v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
ctrl.sch: compensation and lag switch drivers
============================================} -400 -700 0 0 0.4 0.4 {}
T {Any code bit set} 0 -620 0 0 0.4 0.4 {}
T {series stack of three, widened to balance the edges} 60 -510 0 0 0.2 0.2 {}
T {minimum width} 360 -510 0 0 0.2 0.2 {}
T {stack of three} 60 -410 0 0 0.2 0.2 {}
T {minimum width} 360 -410 0 0 0.2 0.2 {}
T {stack of three} 60 -310 0 0 0.2 0.2 {}
T {minimum width} 360 -310 0 0 0.2 0.2 {}
T {stack of three} 660 -510 0 0 0.2 0.2 {}
T {minimum width} 960 -510 0 0 0.2 0.2 {}
T {stack of three} 660 -410 0 0 0.2 0.2 {}
T {minimum width} 960 -410 0 0 0.2 0.2 {}
T {stack of three} 660 -310 0 0 0.2 0.2 {}
T {minimum width} 960 -310 0 0 0.2 0.2 {}
T {small, internal node} 1260 -510 0 0 0.2 0.2 {}
T {small, internal node} 1260 -410 0 0 0.2 0.2 {}
T {stack of two, doubled} 1560 -510 0 0 0.2 0.2 {}
T {stack of two, doubled} 1560 -410 0 0 0.2 0.2 {}
T {Fraction switch drive} 0 -120 0 0 0.4 0.4 {}
T {drives about 1 pF of switch gate in A3 with edges near 10 ns} 60 -10 0 0 0.2 0.2 {}
T {same as Mfon_pa} 60 90 0 0 0.2 0.2 {}
T {stack of two for 1 pF} 360 -10 0 0 0.2 0.2 {}
T {stack of two for 1 pF} 360 90 0 0 0.2 0.2 {}
T {Lag switch drive} 0 180 0 0 0.4 0.4 {}
T {bit 5 drives about 0.3 pF of switch gate, bit 0 about 10 fF} 60 290 0 0 0.2 0.2 {}
T {minimum width} 60 390 0 0 0.2 0.2 {}
T {20 fF load} 460 290 0 0 0.2 0.2 {}
T {minimum width} 460 390 0 0 0.2 0.2 {}
T {40 fF load} 860 290 0 0 0.2 0.2 {}
T {minimum width} 860 390 0 0 0.2 0.2 {}
T {Wire loads} 0 500 0 0 0.4 0.4 {}
T {route to A3} 20 650 0 0 0.15 0.15 {}
T {route to A3} 220 650 0 0 0.15 0.15 {}
T {route to A3} 420 650 0 0 0.15 0.15 {}
T {route to A3} 620 650 0 0 0.15 0.15 {}
T {80 fF load} 1260 290 0 0 0.2 0.2 {}
T {minimum width} 1260 390 0 0 0.2 0.2 {}
T {0.15 pF load} 1660 290 0 0 0.2 0.2 {}
T {minimum width} 1660 390 0 0 0.2 0.2 {}
T {0.3 pF load} 2060 290 0 0 0.2 0.2 {}
T {minimum width} 2060 390 0 0 0.2 0.2 {}
T {route to A3} 820 650 0 0 0.15 0.15 {}
T {route to A3} 1020 650 0 0 0.15 0.15 {}
T {route to A3} 1220 650 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=range}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=c0}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=c1}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=c2}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=c3}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=c4}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=c5}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=l0}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=l1}
C {devices/ipin.sym} -400 -270 0 0 {name=p12 lab=l2}
C {devices/ipin.sym} -400 -240 0 0 {name=p17 lab=l3}
C {devices/ipin.sym} -400 -210 0 0 {name=p18 lab=l4}
C {devices/ipin.sym} -400 -180 0 0 {name=p19 lab=l5}
C {devices/opin.sym} -400 -150 0 0 {name=p13 lab=fon_b}
C {devices/opin.sym} -400 -120 0 0 {name=p14 lab=lag0_b}
C {devices/opin.sym} -400 -90 0 0 {name=p15 lab=lag1_b}
C {devices/opin.sym} -400 -60 0 0 {name=p16 lab=lag2_b}
C {devices/opin.sym} -400 -30 0 0 {name=p20 lab=lag3_b}
C {devices/opin.sym} -400 0 0 0 {name=p21 lab=lag4_b}
C {devices/opin.sym} -400 30 0 0 {name=p22 lab=lag5_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=Mnone_low_p0 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 lab=none_low_s1}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=c0}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -500 0 0 {name=Mnone_low_n0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l5 lab=none_low}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l7 lab=c0}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mnone_low_p1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l9 lab=none_low_s2}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l10 lab=none_low_s1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 lab=c1}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=Mnone_low_n1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l13 lab=none_low}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l15 lab=c1}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mnone_low_p2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l17 lab=none_low}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l18 lab=none_low_s2}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l19 lab=c2}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=Mnone_low_n2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l21 lab=none_low}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l23 lab=c2}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -500 0 0 {name=Mnone_high_p0 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l25 lab=none_high_s1}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l27 lab=c3}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -500 0 0 {name=Mnone_high_n0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l29 lab=none_high}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l31 lab=c3}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=Mnone_high_p1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l33 lab=none_high_s2}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l34 lab=none_high_s1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l35 lab=c4}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=Mnone_high_n1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l37 lab=none_high}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l39 lab=c4}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=Mnone_high_p2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l41 lab=none_high}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l42 lab=none_high_s2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l43 lab=c5}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=Mnone_high_n2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l45 lab=none_high}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l47 lab=c5}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -500 0 0 {name=Many_pa L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l49 lab=any}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l51 lab=none_low}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=Many_pb L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l53 lab=any}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l55 lab=none_high}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -500 0 0 {name=Many_na L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l57 lab=any}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l58 lab=any_s}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l59 lab=none_low}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=Many_nb L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l61 lab=any_s}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l63 lab=none_high}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mfon_pa L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l65 lab=fon_b}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l67 lab=range}
C {devices/lab_pin.sym} 20 0 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=Mfon_pb L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l69 lab=fon_b}
C {devices/lab_pin.sym} 20 70 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l71 lab=any}
C {devices/lab_pin.sym} 20 100 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=Mfon_na L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l73 lab=fon_b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l74 lab=fon_s}
C {devices/lab_pin.sym} 280 0 0 0 {name=l75 lab=range}
C {devices/lab_pin.sym} 320 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=Mfon_nb L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l77 lab=fon_s}
C {devices/lab_pin.sym} 320 130 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l79 lab=any}
C {devices/lab_pin.sym} 320 100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=Mlag0p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l81 lab=lag0_b}
C {devices/lab_pin.sym} 20 270 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l83 lab=l0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=Mlag0n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l85 lab=lag0_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l87 lab=l0}
C {devices/lab_pin.sym} 20 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=Mlag1p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l89 lab=lag1_b}
C {devices/lab_pin.sym} 420 270 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l91 lab=l1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=Mlag1n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l93 lab=lag1_b}
C {devices/lab_pin.sym} 420 430 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l95 lab=l1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=Mlag2p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l97 lab=lag2_b}
C {devices/lab_pin.sym} 820 270 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l99 lab=l2}
C {devices/lab_pin.sym} 820 300 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=Mlag2n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l101 lab=lag2_b}
C {devices/lab_pin.sym} 820 430 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l103 lab=l2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=Cw_fon_b m=1 value=20f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l105 lab=fon_b}
C {devices/lab_pin.sym} 0 630 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=Cw_lag0_b m=1 value=10f}
C {devices/lab_pin.sym} 200 570 0 0 {name=l107 lab=lag0_b}
C {devices/lab_pin.sym} 200 630 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=Cw_lag1_b m=1 value=10f}
C {devices/lab_pin.sym} 400 570 0 0 {name=l109 lab=lag1_b}
C {devices/lab_pin.sym} 400 630 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=Cw_lag2_b m=1 value=10f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l111 lab=lag2_b}
C {devices/lab_pin.sym} 600 630 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=Mlag3p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l113 lab=lag3_b}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l115 lab=l3}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=Mlag3n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l117 lab=lag3_b}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l119 lab=l3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=Mlag4p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l121 lab=lag4_b}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l123 lab=l4}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=Mlag4n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l125 lab=lag4_b}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l127 lab=l4}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=Mlag5p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l129 lab=lag5_b}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l131 lab=l5}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=Mlag5n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l133 lab=lag5_b}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l135 lab=l5}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 800 600 0 0 {name=Cw_lag3_b m=1 value=10f}
C {devices/lab_pin.sym} 800 570 0 0 {name=l137 lab=lag3_b}
C {devices/lab_pin.sym} 800 630 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1000 600 0 0 {name=Cw_lag4_b m=1 value=10f}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l139 lab=lag4_b}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1200 600 0 0 {name=Cw_lag5_b m=1 value=10f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l141 lab=lag5_b}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l142 lab=vss}
