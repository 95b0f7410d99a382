v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch: NMOS mirror for the channel amplifiers
============================================================} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -470 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -410 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -380 0 0 {name=p4 lab=ib1}
C {devices/opin.sym} -400 -350 0 0 {name=p5 lab=ib2}
C {devices/opin.sym} -400 -320 0 0 {name=p6 lab=ib3}
C {devices/opin.sym} -400 -290 0 0 {name=p7 lab=ib4}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=ib5}
C {devices/opin.sym} -400 -230 0 0 {name=p9 lab=ib6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference half, long L for output resistance down to 0.8 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {reference half, same unit as outputs} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=ib1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {5 uA unit, A1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=ib2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {5 uA unit, A2} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ib3}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {5 uA unit, A3} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ib4}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {5 uA unit, A4} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M7 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l27 lab=ib5}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l30 lab=vss}
T {5 uA unit, A5} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M8 L=8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l31 lab=ib6}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l34 lab=vss}
T {5 uA unit, A6} 1840 340 0 0 0.2 0.2 {}
