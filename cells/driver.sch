v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================
driver.sch: fast non-inverting amplifier of A6
======================================================} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -470 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -410 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -350 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p6 lab=out}
T {Bias} 0 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -480 0 0 {name=MB1 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l4 lab=vdd}
T {5 uA reference diode} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -480 0 0 {name=MB2 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l5 lab=bias_n}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -480 0 0 {name=MB3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l9 lab=bias_n}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l10 lab=bias_n}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l12 lab=vss}
T {NMOS reference} 640 -440 0 0 0.2 0.2 {}
T {Input stage} 0 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -160 0 0 {name=MT L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l14 lab=bias_n}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l16 lab=vss}
T {20 uA tail} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -160 0 0 {name=MI1 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 -160 0 0 {name=MI2 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l21 lab=first}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -160 0 0 {name=MM1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l26 lab=mirror}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -160 0 0 {name=MM2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l29 lab=first}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l32 lab=vdd}
T {The native pair alone covers inputs of 0.85 to 1.95 V at 3.0 V, so there is no handover.
L = 2 and the 1 um mirror keep the flicker noise at vn near 170 nV/rtHz at 1 kHz.} 0 40 0 0 0.2 0.2 {}
T {Output stage} 0 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 230 0 0 {name=MO1 L=0.5 W=220 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 260 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} -20 230 0 0 {name=l34 lab=first}
C {devices/lab_pin.sym} 20 200 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l36 lab=vdd}
T {output source} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 230 0 0 {name=MO2 L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 200 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 280 230 0 0 {name=l38 lab=bias_n}
C {devices/lab_pin.sym} 320 260 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 230 0 0 {name=l40 lab=vss}
T {110 uA sink, 0.2 V swing} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 230 0 0 {name=RZ W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 200 0 0 {name=l41 lab=first}
C {devices/lab_pin.sym} 600 260 0 0 {name=l42 lab=zc}
C {devices/lab_pin.sym} 580 230 0 0 {name=l43 lab=vss}
T {zero nulling} 640 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 230 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 200 0 0 {name=l44 lab=zc}
C {devices/lab_pin.sym} 900 260 0 0 {name=l45 lab=out}
T {Miller, 0.8 pF} 940 270 0 0 0.2 0.2 {}
