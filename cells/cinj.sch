v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
cinj.sch: switched injection capacitor array
====================================================} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -470 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -410 0 0 {name=p3 lab=pip}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=vn}
C {devices/iopin.sym} -400 -350 0 0 {name=p5 lab=vc}
C {devices/ipin.sym} -400 -320 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -400 -290 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -400 -230 0 0 {name=p9 lab=b3}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=b4}
C {devices/ipin.sym} -400 -170 0 0 {name=p11 lab=b5}
C {devices/ipin.sym} -400 -140 0 0 {name=p12 lab=b6}
T {Array} 0 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -480 0 0 {name=C0 model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l1 lab=pip}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l2 lab=plate0}
T {1 unit} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -480 0 0 {name=C1 model=cap_mim_m3_1 W=6.1 L=6.1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 -510 0 0 {name=l3 lab=pip}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l4 lab=plate1}
T {2 units} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -480 0 0 {name=C2 model=cap_mim_m3_1 W=6.1 L=6.1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l5 lab=pip}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l6 lab=plate2}
T {4 units} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -480 0 0 {name=C3 model=cap_mim_m3_1 W=6.1 L=6.1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l7 lab=pip}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l8 lab=plate3}
T {8 units} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -480 0 0 {name=C4 model=cap_mim_m3_1 W=6.1 L=6.1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -510 0 0 {name=l9 lab=pip}
C {devices/lab_pin.sym} 1200 -450 0 0 {name=l10 lab=plate4}
T {16 units} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -480 0 0 {name=C5 model=cap_mim_m3_1 W=6.1 L=6.1 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -510 0 0 {name=l11 lab=pip}
C {devices/lab_pin.sym} 1500 -450 0 0 {name=l12 lab=plate5}
T {32 units} 1540 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -480 0 0 {name=C6 model=cap_mim_m3_1 W=6.1 L=6.1 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -510 0 0 {name=l13 lab=pip}
C {devices/lab_pin.sym} 1800 -450 0 0 {name=l14 lab=plate6}
T {64 units} 1840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -480 0 0 {name=Cdummy model=cap_mim_m3_1 W=6.1 L=6.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -510 0 0 {name=l15 lab=pip}
C {devices/lab_pin.sym} 2100 -450 0 0 {name=l16 lab=vc}
T {dummy} 2140 -440 0 0 0.2 0.2 {}
T {One 6.1 um unit throughout, 78 fF at tt and 10.0 pF for all 128. Top plates (c0) on pip.} 0 -280 0 0 0.2 0.2 {}
T {Switches} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -120 0 0 {name=MNn0 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l17 lab=vn}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l18 lab=on0}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l19 lab=plate0}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -120 0 0 {name=MPn0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l21 lab=vn}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l22 lab=off0}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l23 lab=plate0}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 -120 0 0 {name=MNc0 L=0.9 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l25 lab=vc}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l26 lab=off0}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l27 lab=plate0}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -120 0 0 {name=MPc0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l29 lab=vc}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l30 lab=on0}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l31 lab=plate0}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 -120 0 0 {name=MNn1 L=0.9 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l33 lab=vn}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l34 lab=on1}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l35 lab=plate1}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -120 0 0 {name=MPn1 L=0.5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l37 lab=vn}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l38 lab=off1}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l39 lab=plate1}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1800 -120 0 0 {name=MNc1 L=0.9 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l41 lab=vc}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l42 lab=off1}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l43 lab=plate1}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -120 0 0 {name=MPc1 L=0.5 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 0 {name=l45 lab=vc}
C {devices/lab_pin.sym} 2080 -120 0 0 {name=l46 lab=on1}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l47 lab=plate1}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 80 0 0 {name=MNn2 L=0.9 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l49 lab=vn}
C {devices/lab_pin.sym} -20 80 0 0 {name=l50 lab=on2}
C {devices/lab_pin.sym} 20 110 0 0 {name=l51 lab=plate2}
C {devices/lab_pin.sym} 20 80 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 80 0 0 {name=MPn2 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 0 {name=l53 lab=vn}
C {devices/lab_pin.sym} 280 80 0 0 {name=l54 lab=off2}
C {devices/lab_pin.sym} 320 50 0 0 {name=l55 lab=plate2}
C {devices/lab_pin.sym} 320 80 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 80 0 0 {name=MNc2 L=0.9 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 50 0 0 {name=l57 lab=vc}
C {devices/lab_pin.sym} 580 80 0 0 {name=l58 lab=off2}
C {devices/lab_pin.sym} 620 110 0 0 {name=l59 lab=plate2}
C {devices/lab_pin.sym} 620 80 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 80 0 0 {name=MPc2 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 110 0 0 {name=l61 lab=vc}
C {devices/lab_pin.sym} 880 80 0 0 {name=l62 lab=on2}
C {devices/lab_pin.sym} 920 50 0 0 {name=l63 lab=plate2}
C {devices/lab_pin.sym} 920 80 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 80 0 0 {name=MNn3 L=0.9 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l65 lab=vn}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l66 lab=on3}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l67 lab=plate3}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 80 0 0 {name=MPn3 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l69 lab=vn}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l70 lab=off3}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l71 lab=plate3}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1800 80 0 0 {name=MNc3 L=0.9 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l73 lab=vc}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l74 lab=off3}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l75 lab=plate3}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 80 0 0 {name=MPc3 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l77 lab=vc}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l78 lab=on3}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l79 lab=plate3}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 280 0 0 {name=MNn4 L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l81 lab=vn}
C {devices/lab_pin.sym} -20 280 0 0 {name=l82 lab=on4}
C {devices/lab_pin.sym} 20 310 0 0 {name=l83 lab=plate4}
C {devices/lab_pin.sym} 20 280 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 280 0 0 {name=MPn4 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 0 {name=l85 lab=vn}
C {devices/lab_pin.sym} 280 280 0 0 {name=l86 lab=off4}
C {devices/lab_pin.sym} 320 250 0 0 {name=l87 lab=plate4}
C {devices/lab_pin.sym} 320 280 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 280 0 0 {name=MNc4 L=0.9 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 0 {name=l89 lab=vc}
C {devices/lab_pin.sym} 580 280 0 0 {name=l90 lab=off4}
C {devices/lab_pin.sym} 620 310 0 0 {name=l91 lab=plate4}
C {devices/lab_pin.sym} 620 280 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 280 0 0 {name=MPc4 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 310 0 0 {name=l93 lab=vc}
C {devices/lab_pin.sym} 880 280 0 0 {name=l94 lab=on4}
C {devices/lab_pin.sym} 920 250 0 0 {name=l95 lab=plate4}
C {devices/lab_pin.sym} 920 280 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 280 0 0 {name=MNn5 L=0.9 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l97 lab=vn}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l98 lab=on5}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l99 lab=plate5}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 280 0 0 {name=MPn5 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 310 0 0 {name=l101 lab=vn}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l102 lab=off5}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l103 lab=plate5}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1800 280 0 0 {name=MNc5 L=0.9 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l105 lab=vc}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l106 lab=off5}
C {devices/lab_pin.sym} 1820 310 0 0 {name=l107 lab=plate5}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 280 0 0 {name=MPc5 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l109 lab=vc}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l110 lab=on5}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l111 lab=plate5}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 480 0 0 {name=MNn6 L=0.9 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l113 lab=vn}
C {devices/lab_pin.sym} -20 480 0 0 {name=l114 lab=on6}
C {devices/lab_pin.sym} 20 510 0 0 {name=l115 lab=plate6}
C {devices/lab_pin.sym} 20 480 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 480 0 0 {name=MPn6 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 0 {name=l117 lab=vn}
C {devices/lab_pin.sym} 280 480 0 0 {name=l118 lab=off6}
C {devices/lab_pin.sym} 320 450 0 0 {name=l119 lab=plate6}
C {devices/lab_pin.sym} 320 480 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 480 0 0 {name=MNc6 L=0.9 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l121 lab=vc}
C {devices/lab_pin.sym} 580 480 0 0 {name=l122 lab=off6}
C {devices/lab_pin.sym} 620 510 0 0 {name=l123 lab=plate6}
C {devices/lab_pin.sym} 620 480 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 480 0 0 {name=MPc6 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 0 {name=l125 lab=vc}
C {devices/lab_pin.sym} 880 480 0 0 {name=l126 lab=on6}
C {devices/lab_pin.sym} 920 450 0 0 {name=l127 lab=plate6}
C {devices/lab_pin.sym} 920 480 0 0 {name=l128 lab=vdd}
T {Each plate goes to vn when its bit is high and to vc when it is low. The PMOS wells are on vdd, because vn and vc
lie up to 0.7 V apart and a well on the plate would forward-bias. The native NMOS conducts near mid-supply where
the PMOS is weak. Widths follow the capacitance, which keeps Ron * C at or below 1.6 ns at 3.0 V slow_cold.} 0 680 0 0 0.2 0.2 {}
T {Bit drivers} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=Minv0p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l129 lab=off0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l130 lab=b0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=Minv0n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l133 lab=off0}
C {devices/lab_pin.sym} 280 900 0 0 {name=l134 lab=b0}
C {devices/lab_pin.sym} 320 930 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 900 0 0 {name=Mbuf0p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l137 lab=on0}
C {devices/lab_pin.sym} 580 900 0 0 {name=l138 lab=off0}
C {devices/lab_pin.sym} 620 870 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 900 0 0 {name=Mbuf0n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l141 lab=on0}
C {devices/lab_pin.sym} 880 900 0 0 {name=l142 lab=off0}
C {devices/lab_pin.sym} 920 930 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 900 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=Minv1p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l145 lab=off1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l146 lab=b1}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 900 0 0 {name=Minv1n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l149 lab=off1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l150 lab=b1}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 900 0 0 {name=Mbuf1p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l153 lab=on1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l154 lab=off1}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 900 0 0 {name=Mbuf1n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l157 lab=on1}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l158 lab=off1}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=Minv2p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l161 lab=off2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l162 lab=b2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1100 0 0 {name=Minv2n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l165 lab=off2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l166 lab=b2}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1100 0 0 {name=Mbuf2p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l169 lab=on2}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l170 lab=off2}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1100 0 0 {name=Mbuf2n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l173 lab=on2}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l174 lab=off2}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1100 0 0 {name=Minv3p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l177 lab=off3}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l178 lab=b3}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1100 0 0 {name=Minv3n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l181 lab=off3}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l182 lab=b3}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1100 0 0 {name=Mbuf3p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l185 lab=on3}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l186 lab=off3}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1100 0 0 {name=Mbuf3n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l189 lab=on3}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l190 lab=off3}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1300 0 0 {name=Minv4p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l193 lab=off4}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l194 lab=b4}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1300 0 0 {name=Minv4n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l197 lab=off4}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l198 lab=b4}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1300 0 0 {name=Mbuf4p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l201 lab=on4}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l202 lab=off4}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1300 0 0 {name=Mbuf4n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l205 lab=on4}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l206 lab=off4}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1300 0 0 {name=Minv5p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l209 lab=off5}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l210 lab=b5}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1300 0 0 {name=Minv5n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l213 lab=off5}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l214 lab=b5}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1300 0 0 {name=Mbuf5p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l217 lab=on5}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l218 lab=off5}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1300 0 0 {name=Mbuf5n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l221 lab=on5}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l222 lab=off5}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=Minv6p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l225 lab=off6}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l226 lab=b6}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1500 0 0 {name=Minv6n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l229 lab=off6}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l230 lab=b6}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1500 0 0 {name=Mbuf6p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l233 lab=on6}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l234 lab=off6}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1500 0 0 {name=Mbuf6n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l237 lab=on6}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l238 lab=off6}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l240 lab=vss}
T {Small inverters, as in the mdac. The codes are static, so the two gates of a plate may overlap for a few ns
at a code change, and vn and vc then meet through two switches.} 0 1700 0 0 0.2 0.2 {}
