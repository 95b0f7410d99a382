v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {===============================================
a4_feedback.sch: feedback network of A4 and A5
===============================================} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=sum}
T {Feedback network} -40 -320 0 0 0.5 0.5 {}
L 4 -40 -290 1000 -290 {}
C {sky130_fd_pr/res_high_po.sym} 0 -180 0 0 {name=Rfb W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l1 lab=sum}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l2 lab=fb}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l3 lab=vss}
T {one ladder unit, drawn as the ladder's snake of 8 x 53.03 um, so that the gain tracks the ladder} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 40 0 0 {name=Cfb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 10 0 0 {name=l4 lab=sum}
C {devices/lab_pin.sym} 0 70 0 0 {name=l5 lab=fb}
T {1.0 pF, top plate on sum. Rfb with the op-amp's 6 pF of input capacitance and the switches at sum
makes a pole near 0.25 MHz, and Cfb puts a zero near 0.8 MHz against it. 0.5 pF left 34 degrees at fast,
and 1.2 pF slowed frac enough to ring the 10 pF electrode's trim at slow_cold.} 40 80 0 0 0.2 0.2 {}
