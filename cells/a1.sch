v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
a1.sch: patch-clamp headstage amplifier and feedback
==============================================} -400 -860 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=vc}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=pip}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=o1}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=fb}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=range}
T {Bias} -40 -80 0 0 0.5 0.5 {}
L 4 -40 -50 2200 -50 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 40 0 0 {name=M_reference L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 10 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 40 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 40 0 0 {name=l4 lab=vdd}
T {5 uA diode, L as its mirrors} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 40 0 0 {name=M_bias_n L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l5 lab=bias_n}
C {devices/lab_pin.sym} 300 10 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 260 40 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 lab=vdd}
T {5 uA copy} 320 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 40 0 0 {name=M_bias_n_diode L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 10 0 0 {name=l9 lab=bias_n}
C {devices/lab_pin.sym} 580 70 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 540 40 0 0 {name=l11 lab=bias_n}
C {devices/lab_pin.sym} 580 40 0 0 {name=l12 lab=vss}
T {diode for the 5 uA sinks} 600 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 40 0 0 {name=M_cascode_n L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 0 {name=l13 lab=cascode_n}
C {devices/lab_pin.sym} 860 10 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 820 40 0 0 {name=l15 lab=ib}
C {devices/lab_pin.sym} 860 40 0 0 {name=l16 lab=vdd}
T {5 uA copy} 880 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 40 0 0 {name=M_cascode_n_diode L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l17 lab=cascode_n}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l19 lab=cascode_n}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l20 lab=vss}
T {weak diode, fold nodes near 0.7 V} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 40 0 0 {name=M_cascode_p_diode L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l21 lab=cascode_p}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l23 lab=cascode_p}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l24 lab=vdd}
T {weak diode, 0.4 V across the top sources} 1440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 40 0 0 {name=M_cascode_p L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l25 lab=cascode_p}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l27 lab=bias_n}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l28 lab=vss}
T {5 uA sink} 1720 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 40 0 0 {name=M_ab_n L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 70 0 0 {name=l29 lab=ab_n}
C {devices/lab_pin.sym} 1980 10 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1940 40 0 0 {name=l31 lab=ib}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l32 lab=vdd}
T {5 uA copy} 2000 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=M_ab_n_upper L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l33 lab=ab_n}
C {devices/lab_pin.sym} 20 370 0 0 {name=l34 lab=ab_n_mid}
C {devices/lab_pin.sym} -20 340 0 0 {name=l35 lab=ab_n}
C {devices/lab_pin.sym} 20 340 0 0 {name=l36 lab=vss}
T {floating NMOS at half its current} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 340 0 0 {name=M_ab_n_lower L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 310 0 0 {name=l37 lab=ab_n_mid}
C {devices/lab_pin.sym} 300 370 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 260 340 0 0 {name=l39 lab=ab_n_mid}
C {devices/lab_pin.sym} 300 340 0 0 {name=l40 lab=vss}
T {1/8 of the output NMOS} 320 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 340 0 0 {name=M_ab_p_upper L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 0 {name=l41 lab=ab_p_mid}
C {devices/lab_pin.sym} 580 310 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 540 340 0 0 {name=l43 lab=ab_p_mid}
C {devices/lab_pin.sym} 580 340 0 0 {name=l44 lab=vdd}
T {1/8 of the output PMOS} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 340 0 0 {name=M_ab_p_lower L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l45 lab=ab_p}
C {devices/lab_pin.sym} 860 310 0 0 {name=l46 lab=ab_p_mid}
C {devices/lab_pin.sym} 820 340 0 0 {name=l47 lab=ab_p}
C {devices/lab_pin.sym} 860 340 0 0 {name=l48 lab=vdd}
T {floating PMOS at half its current} 880 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 340 0 0 {name=M_ab_p L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l49 lab=ab_p}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l51 lab=bias_n}
C {devices/lab_pin.sym} 1140 340 0 0 {name=l52 lab=vss}
T {5 uA sink} 1160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 340 0 0 {name=M_top_bias_diode L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l53 lab=top_bias}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l54 lab=top_bias_source}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l55 lab=top_bias}
C {devices/lab_pin.sym} 1420 340 0 0 {name=l56 lab=vdd}
T {1/4 of a top source} 1440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 340 0 0 {name=R_top_bias W=0.5 L=59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 310 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l58 lab=top_bias_source}
C {devices/lab_pin.sym} 1660 340 0 0 {name=l59 lab=vss}
T {40 kOhm, 4x the top degeneration} 1720 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 340 0 0 {name=M_top_bias L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 310 0 0 {name=l60 lab=top_bias}
C {devices/lab_pin.sym} 1980 370 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1940 340 0 0 {name=l62 lab=bias_n}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l63 lab=vss}
T {5 uA sink} 2000 380 0 0 0.2 0.2 {}
T {Input pairs} -40 520 0 0 0.5 0.5 {}
L 4 -40 550 2200 550 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 640 0 0 {name=M_tail L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l64 lab=tail}
C {devices/lab_pin.sym} 20 610 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 20 640 0 0 {name=l67 lab=vdd}
T {26 uA, short for headroom} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 640 0 0 {name=M_in_n L=2 W=144 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 0 {name=l68 lab=fold_l}
C {devices/lab_pin.sym} 300 610 0 0 {name=l69 lab=tail}
C {devices/lab_pin.sym} 260 640 0 0 {name=l70 lab=pip}
C {devices/lab_pin.sym} 300 640 0 0 {name=l71 lab=tail}
T {own well, 288 um2 for 1 mV offset sigma} 320 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 640 0 0 {name=M_in_p L=2 W=144 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 0 {name=l72 lab=fold_r}
C {devices/lab_pin.sym} 580 610 0 0 {name=l73 lab=tail}
C {devices/lab_pin.sym} 540 640 0 0 {name=l74 lab=vc}
C {devices/lab_pin.sym} 580 640 0 0 {name=l75 lab=tail}
T {own well, pair of M_in_n} 600 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 640 0 0 {name=M_steer L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 0 {name=l76 lab=steer}
C {devices/lab_pin.sym} 860 610 0 0 {name=l77 lab=tail}
C {devices/lab_pin.sym} 820 640 0 0 {name=l78 lab=ib}
C {devices/lab_pin.sym} 860 640 0 0 {name=l79 lab=tail}
T {off until the tail loses headroom} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 640 0 0 {name=M_steer_diode L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 610 0 0 {name=l80 lab=steer}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l82 lab=steer}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l83 lab=vss}
T {1:1 steering mirror} 1160 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 640 0 0 {name=M_tail_n L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l84 lab=tail_n}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l86 lab=steer}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l87 lab=vss}
T {1:1 steering mirror} 1440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 640 0 0 {name=M_aux_n L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 610 0 0 {name=l88 lab=top_l}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l89 lab=tail_n}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l90 lab=pip}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l91 lab=vss}
T {weak inversion at full tail} 1720 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 640 0 0 {name=M_aux_p L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 610 0 0 {name=l92 lab=top_r}
C {devices/lab_pin.sym} 1980 670 0 0 {name=l93 lab=tail_n}
C {devices/lab_pin.sym} 1940 640 0 0 {name=l94 lab=vc}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l95 lab=vss}
T {pair of M_aux_n} 2000 680 0 0 0.2 0.2 {}
T {Folded cascode} -40 820 0 0 0.5 0.5 {}
L 4 -40 850 2200 850 {}
C {sky130_fd_pr/res_high_po.sym} 0 940 0 0 {name=R_top_l W=2 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 910 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 0 970 0 0 {name=l97 lab=top_source_l}
C {devices/lab_pin.sym} -20 940 0 0 {name=l98 lab=vss}
T {10 kOhm, cuts noise and offset, wide to match} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 940 0 0 {name=R_top_r W=2 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 910 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 280 970 0 0 {name=l100 lab=top_source_r}
C {devices/lab_pin.sym} 260 940 0 0 {name=l101 lab=vss}
T {pair of R_top_l} 320 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 940 0 0 {name=M_top_l L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 970 0 0 {name=l102 lab=top_l}
C {devices/lab_pin.sym} 580 910 0 0 {name=l103 lab=top_source_l}
C {devices/lab_pin.sym} 540 940 0 0 {name=l104 lab=top_bias}
C {devices/lab_pin.sym} 580 940 0 0 {name=l105 lab=vdd}
T {21 uA, long against 1/f noise} 600 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 940 0 0 {name=M_top_r L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l106 lab=top_r}
C {devices/lab_pin.sym} 860 910 0 0 {name=l107 lab=top_source_r}
C {devices/lab_pin.sym} 820 940 0 0 {name=l108 lab=top_bias}
C {devices/lab_pin.sym} 860 940 0 0 {name=l109 lab=vdd}
T {pair of M_top_l} 880 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 940 0 0 {name=M_cascode_l L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 970 0 0 {name=l110 lab=left_p}
C {devices/lab_pin.sym} 1140 910 0 0 {name=l111 lab=top_l}
C {devices/lab_pin.sym} 1100 940 0 0 {name=l112 lab=cascode_p}
C {devices/lab_pin.sym} 1140 940 0 0 {name=l113 lab=vdd}
T {long for low systematic offset} 1160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 940 0 0 {name=M_cascode_r L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l114 lab=gate_p}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l115 lab=top_r}
C {devices/lab_pin.sym} 1380 940 0 0 {name=l116 lab=cascode_p}
C {devices/lab_pin.sym} 1420 940 0 0 {name=l117 lab=vdd}
T {pair of M_cascode_l} 1440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 940 0 0 {name=M_float_n_l L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 910 0 0 {name=l118 lab=left_p}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l119 lab=left_n}
C {devices/lab_pin.sym} 1660 940 0 0 {name=l120 lab=ab_n}
C {devices/lab_pin.sym} 1700 940 0 0 {name=l121 lab=vss}
T {copy of M_float_n_r} 1720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 940 0 0 {name=M_float_p_l L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 0 0 {name=l122 lab=left_n}
C {devices/lab_pin.sym} 1980 910 0 0 {name=l123 lab=left_p}
C {devices/lab_pin.sym} 1940 940 0 0 {name=l124 lab=ab_p}
C {devices/lab_pin.sym} 1980 940 0 0 {name=l125 lab=vdd}
T {wide, keeps M_cascode_l saturated at slow} 2000 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1240 0 0 {name=M_float_n_r L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l126 lab=gate_p}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l127 lab=gate_n}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l128 lab=ab_n}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l129 lab=vss}
T {class-AB control, 10 uA} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 1240 0 0 {name=M_float_p_r L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l130 lab=gate_n}
C {devices/lab_pin.sym} 300 1210 0 0 {name=l131 lab=gate_p}
C {devices/lab_pin.sym} 260 1240 0 0 {name=l132 lab=ab_p}
C {devices/lab_pin.sym} 300 1240 0 0 {name=l133 lab=vdd}
T {class-AB control, 10 uA} 320 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1240 0 0 {name=M_cascode_n_l L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 1210 0 0 {name=l134 lab=left_n}
C {devices/lab_pin.sym} 580 1270 0 0 {name=l135 lab=fold_l}
C {devices/lab_pin.sym} 540 1240 0 0 {name=l136 lab=cascode_n}
C {devices/lab_pin.sym} 580 1240 0 0 {name=l137 lab=vss}
T {long for low systematic offset} 600 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1240 0 0 {name=M_cascode_n_r L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l138 lab=gate_n}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l139 lab=fold_r}
C {devices/lab_pin.sym} 820 1240 0 0 {name=l140 lab=cascode_n}
C {devices/lab_pin.sym} 860 1240 0 0 {name=l141 lab=vss}
T {pair of M_cascode_n_l} 880 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1240 0 0 {name=M_sink_l L=6 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1210 0 0 {name=l142 lab=fold_l}
C {devices/lab_pin.sym} 1140 1270 0 0 {name=l143 lab=sink_source_l}
C {devices/lab_pin.sym} 1100 1240 0 0 {name=l144 lab=left_n}
C {devices/lab_pin.sym} 1140 1240 0 0 {name=l145 lab=vss}
T {35 uA, area for noise and offset} 1160 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1240 0 0 {name=M_sink_r L=6 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1210 0 0 {name=l146 lab=fold_r}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l147 lab=sink_source_r}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l148 lab=left_n}
C {devices/lab_pin.sym} 1420 1240 0 0 {name=l149 lab=vss}
T {pair of M_sink_l} 1440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1240 0 0 {name=R_sink_l W=2 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1210 0 0 {name=l150 lab=sink_source_l}
C {devices/lab_pin.sym} 1680 1270 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1660 1240 0 0 {name=l152 lab=vss}
T {10 kOhm, cuts 1/f noise, wide to match} 1720 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 1240 0 0 {name=R_sink_r W=2 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 1210 0 0 {name=l153 lab=sink_source_r}
C {devices/lab_pin.sym} 1960 1270 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1940 1240 0 0 {name=l155 lab=vss}
T {pair of R_sink_l} 2000 1280 0 0 0.2 0.2 {}
T {Output stage} -40 1420 0 0 0.5 0.5 {}
L 4 -40 1450 2200 1450 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1540 0 0 {name=M_out_p L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l156 lab=o1}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l158 lab=gate_p}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l159 lab=vdd}
T {42 uA quiescent} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 1540 0 0 {name=M_out_n L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 1510 0 0 {name=l160 lab=o1}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 260 1540 0 0 {name=l162 lab=gate_n}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l163 lab=vss}
T {42 uA, narrow to lift gate_n} 320 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1540 0 0 {name=R_zero_p W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1510 0 0 {name=l164 lab=gate_p}
C {devices/lab_pin.sym} 560 1570 0 0 {name=l165 lab=miller_p}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l166 lab=vss}
T {6 kOhm, near 1/gm of the output} 600 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1540 0 0 {name=R_zero_n W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1510 0 0 {name=l167 lab=gate_n}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l168 lab=miller_n}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l169 lab=vss}
T {6 kOhm, near 1/gm of the output} 880 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1540 0 0 {name=C_miller_p model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1510 0 0 {name=l170 lab=miller_p}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l171 lab=o1}
T {0.6 pF, GBW near 25 MHz} 1160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1540 0 0 {name=C_miller_n model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1510 0 0 {name=l172 lab=miller_n}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l173 lab=o1}
T {0.6 pF, GBW near 25 MHz} 1440 1580 0 0 0.2 0.2 {}
T {Feedback network} -40 1720 0 0 0.5 0.5 {}
L 4 -40 1750 2200 1750 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1840 0 0 {name=R_f W=0.35 L=678.51 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1810 0 0 {name=l174 lab=pip}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l175 lab=fb}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l176 lab=vss}
T {5 MOhm at tt, r1 on pip} 40 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1840 0 0 {name=C_f model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 1810 0 0 {name=l177 lab=pip}
C {devices/lab_pin.sym} 280 1870 0 0 {name=l178 lab=fb}
T {0.2 pF, top plate on pip} 320 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1840 0 0 {name=M_switch_a L=0.5 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 1870 0 0 {name=l179 lab=switch_well}
C {devices/lab_pin.sym} 580 1810 0 0 {name=l180 lab=pip}
C {devices/lab_pin.sym} 540 1840 0 0 {name=l181 lab=switch_gate}
C {devices/lab_pin.sym} 580 1840 0 0 {name=l182 lab=switch_well}
T {0.9 kOhm for the pair at tt} 600 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1840 0 0 {name=M_switch_b L=0.5 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1870 0 0 {name=l183 lab=switch_well}
C {devices/lab_pin.sym} 860 1810 0 0 {name=l184 lab=branch_500k}
C {devices/lab_pin.sym} 820 1840 0 0 {name=l185 lab=switch_gate}
C {devices/lab_pin.sym} 860 1840 0 0 {name=l186 lab=switch_well}
T {pair of M_switch_a} 880 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1840 0 0 {name=R_500k W=0.35 L=556.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1810 0 0 {name=l187 lab=branch_500k}
C {devices/lab_pin.sym} 1120 1870 0 0 {name=l188 lab=fb}
C {devices/lab_pin.sym} 1100 1840 0 0 {name=l189 lab=vss}
T {555.6 kOhm less the switch at tt} 1160 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1840 0 0 {name=C_500k model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1810 0 0 {name=l190 lab=branch_500k}
C {devices/lab_pin.sym} 1400 1870 0 0 {name=l191 lab=fb}
T {0.8 pF} 1440 1880 0 0 0.2 0.2 {}
T {Range driver} -40 2020 0 0 0.5 0.5 {}
L 4 -40 2050 2200 2050 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2140 0 0 {name=M_range_p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l192 lab=range_bar}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l194 lab=range}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l195 lab=vdd}
T {static, minimum} 40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 2140 0 0 {name=M_range_n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 2110 0 0 {name=l196 lab=range_bar}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 260 2140 0 0 {name=l198 lab=range}
C {devices/lab_pin.sym} 300 2140 0 0 {name=l199 lab=vss}
T {static, minimum} 320 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 2140 0 0 {name=M_switch_drive_p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 2170 0 0 {name=l200 lab=switch_gate}
C {devices/lab_pin.sym} 580 2110 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 540 2140 0 0 {name=l202 lab=range_bar}
C {devices/lab_pin.sym} 580 2140 0 0 {name=l203 lab=vdd}
T {static, minimum} 600 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2140 0 0 {name=M_switch_drive_n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l204 lab=switch_gate}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 820 2140 0 0 {name=l206 lab=range_bar}
C {devices/lab_pin.sym} 860 2140 0 0 {name=l207 lab=vss}
T {static, minimum} 880 2180 0 0 0.2 0.2 {}
