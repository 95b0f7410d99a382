v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
opamp.sch: rail-to-rail two-stage op-amp
============================================================} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -470 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -410 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -350 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -290 0 0 {name=p7 lab=rz}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=comp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {reference diode, moderate inversion for tail headroom} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MB2 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=bias_nc}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {5 uA into the NMOS bias string} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RB2 W=0.35 L=149.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=bias_nc}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=bias_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {sets the bottom current with RF3 and RF4, L as the drawn snake extracts} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MB3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l12 lab=bias_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=bias_n}
C {devices/lab_pin.sym} 920 0 0 0 {name=l15 lab=vss}
T {NMOS reference, weak inversion} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RB3 W=0.35 L=79.99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 lab=bias_top}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vss}
T {matches the top degeneration} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MB4 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l19 lab=bias_p}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 lab=bias_top}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=bias_p}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
T {half of a top mirror device} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RB4 W=0.35 L=59.99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l23 lab=bias_p}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l24 lab=bias_pc}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l25 lab=vss}
T {PMOS cascode headroom, L as the drawn snake extracts} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=MB5 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l26 lab=bias_pc}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=bias_n}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l29 lab=vss}
T {5 uA out of the PMOS bias string} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB5 W=0.35 L=39.995 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 0 230 0 0 {name=l31 lab=switch_top}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=vss}
T {tail headroom at the crossover, L as the drawn snake extracts} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MB6 L=1 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l33 lab=switch_gate}
C {devices/lab_pin.sym} 320 170 0 0 {name=l34 lab=switch_top}
C {devices/lab_pin.sym} 280 200 0 0 {name=l35 lab=switch_gate}
C {devices/lab_pin.sym} 320 200 0 0 {name=l36 lab=switch_top}
T {one third of the steering device} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MB7 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=switch_gate}
C {devices/lab_pin.sym} 620 230 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l39 lab=bias_n}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
T {5 uA out of the switch reference} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 200 0 0 {name=MT1 L=2 W=192 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l41 lab=tail_p}
C {devices/lab_pin.sym} 920 170 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l43 lab=ib}
C {devices/lab_pin.sym} 920 200 0 0 {name=l44 lab=vdd}
T {30 uA tail, 6 units} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=MI1 L=4 W=1000 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l45 lab=bottom_right}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l46 lab=tail_p}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l47 lab=inp}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 lab=tail_p}
T {PMOS pair, area for 1/f and offset, own well} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MI2 L=4 W=1000 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l49 lab=bottom_left}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l50 lab=tail_p}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l52 lab=tail_p}
T {PMOS pair, area for 1/f and offset, own well} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 200 0 0 {name=MS1 L=1 W=45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l53 lab=steer}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l54 lab=tail_p}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l55 lab=switch_gate}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l56 lab=tail_p}
T {steers the tail to the NMOS pair, in the pair well} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=MS2 L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l57 lab=steer}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l59 lab=steer}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l60 lab=vss}
T {steered current diode, 30 uA} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MT2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l61 lab=tail_n}
C {devices/lab_pin.sym} 20 430 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l63 lab=steer}
C {devices/lab_pin.sym} 20 400 0 0 {name=l64 lab=vss}
T {NMOS tail, one third of the steered current} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MI3 L=2 W=600 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l65 lab=fold_right}
C {devices/lab_pin.sym} 320 430 0 0 {name=l66 lab=tail_n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l67 lab=inp}
C {devices/lab_pin.sym} 320 400 0 0 {name=l68 lab=vss}
T {NMOS pair, area for offset} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MI4 L=2 W=600 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l69 lab=fold_left}
C {devices/lab_pin.sym} 620 430 0 0 {name=l70 lab=tail_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l71 lab=inn}
C {devices/lab_pin.sym} 620 400 0 0 {name=l72 lab=vss}
T {NMOS pair, area for offset} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=MN1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l73 lab=fold_right}
C {devices/lab_pin.sym} 920 370 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l75 lab=fold_right}
C {devices/lab_pin.sym} 920 400 0 0 {name=l76 lab=vdd}
T {NMOS pair load, long L for matching} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MN2 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l77 lab=fold_left}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l79 lab=fold_left}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l80 lab=vdd}
T {NMOS pair load, long L for matching} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=MN3 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l81 lab=bottom_left}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l83 lab=fold_right}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l84 lab=vdd}
T {x3, same bottom current as the PMOS pair} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 400 0 0 {name=MN4 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l85 lab=bottom_right}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l87 lab=fold_left}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l88 lab=vdd}
T {x3, same bottom current as the PMOS pair} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=RF1 W=2 L=249.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l90 lab=source_left}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l91 lab=vss}
T {degeneration against mirror 1/f, wide for matching, L as extracted} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RF2 W=2 L=249.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 0 630 0 0 {name=l93 lab=source_right}
C {devices/lab_pin.sym} -20 600 0 0 {name=l94 lab=vss}
T {degeneration against mirror 1/f, wide for matching, L as extracted} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MF1 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l95 lab=top_left}
C {devices/lab_pin.sym} 320 570 0 0 {name=l96 lab=source_left}
C {devices/lab_pin.sym} 280 600 0 0 {name=l97 lab=mirror}
C {devices/lab_pin.sym} 320 600 0 0 {name=l98 lab=vdd}
T {mirror, long L for 1/f} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MF2 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l99 lab=top_right}
C {devices/lab_pin.sym} 620 570 0 0 {name=l100 lab=source_right}
C {devices/lab_pin.sym} 580 600 0 0 {name=l101 lab=mirror}
C {devices/lab_pin.sym} 620 600 0 0 {name=l102 lab=vdd}
T {mirror, long L for 1/f} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=MF3 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l103 lab=mirror}
C {devices/lab_pin.sym} 920 570 0 0 {name=l104 lab=top_left}
C {devices/lab_pin.sym} 880 600 0 0 {name=l105 lab=bias_pc}
C {devices/lab_pin.sym} 920 600 0 0 {name=l106 lab=vdd}
T {PMOS cascode, wide for headroom} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MF4 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l107 lab=drive}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l108 lab=top_right}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l109 lab=bias_pc}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l110 lab=vdd}
T {PMOS cascode, wide for headroom} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MF5 L=8 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l111 lab=mirror}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l112 lab=bottom_left}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l113 lab=bias_nc}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l114 lab=vss}
T {NMOS cascode, large because its 1/f acts through RF3 and RF4} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=MF6 L=8 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l115 lab=drive}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l116 lab=bottom_right}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l117 lab=bias_nc}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l118 lab=vss}
T {NMOS cascode, large because its 1/f acts through RF3 and RF4} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=RF3 W=2 L=188.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l119 lab=bottom_left}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l121 lab=vss}
T {resistor sink, no 1/f, wide for matching, L as extracted} 2140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RF4 W=2 L=188.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l122 lab=bottom_right}
C {devices/lab_pin.sym} 0 830 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l124 lab=vss}
T {resistor sink, no 1/f, wide for matching, L as extracted} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MO1 L=0.8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l125 lab=out}
C {devices/lab_pin.sym} 320 770 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l127 lab=drive}
C {devices/lab_pin.sym} 320 800 0 0 {name=l128 lab=vdd}
T {output source, wide for swing and gm} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=MO2 L=1 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l129 lab=out}
C {devices/lab_pin.sym} 620 830 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 580 800 0 0 {name=l131 lab=bias_n}
C {devices/lab_pin.sym} 620 800 0 0 {name=l132 lab=vss}
T {20 uA sink, low Vdsat for swing} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=RC1a W=0.35 L=9.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=l133 lab=rz}
C {devices/lab_pin.sym} 900 830 0 0 {name=l134 lab=drive}
C {devices/lab_pin.sym} 880 800 0 0 {name=l135 lab=vss}
T {nulling, 10.5 kOhm with rz joined to comp outside: zero near 1.3 MHz, no shelf for A3's follower, L as extracted} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 960 0 0 {name=RC1b W=0.35 L=9.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 930 0 0 {name=l138 lab=comp}
C {devices/lab_pin.sym} 900 990 0 0 {name=l139 lab=rz}
C {devices/lab_pin.sym} 880 960 0 0 {name=l140 lab=vss}
T {in series with RC1a when rz is left open: 20 kOhm puts the zero near 0.64 MHz, the phase advance that A4's and A5's loops need
against their sum node's capacitance at 0.5 to 0.6 MHz} 940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l136 lab=comp}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l137 lab=out}
T {Miller capacitor, 9 units of 1.82 pF set GBW, bottom plate on out} 1240 840 0 0 0.2 0.2 {}
