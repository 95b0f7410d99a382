v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=================================================
a6_feedback.sch: gain network of the C-fast driver A6
=================================================} -400 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=sum}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=fb}
T {Divider} -40 -320 0 0 0.5 0.5 {}
L 4 -40 -290 2200 -290 {}
T {Gain of 12/5 about vref from twelve equal units, 50 kOhm each as in A3, so that the ratio rests on unit matching.
With the 6.1 um array units, which fall to 0.863 of tt at fast, 12/5 lets code 127 neutralize 12 pF there, enough for the
10 pF electrode 1 pF over. L is what the drawn snake of 2 x 76.01 um extracts.} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=Rl1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=rl1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
T {leg, 5 units to vref, 250 kOhm: draws (vc - vref) / 250 kOhm from vref, 2.2 uA at 0.55 V} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 -100 0 0 {name=Rl2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l4 lab=rl1}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l5 lab=rl2}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -100 0 0 {name=Rl3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l7 lab=rl2}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l8 lab=rl3}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 -100 0 0 {name=Rl4 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l10 lab=rl3}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l11 lab=rl4}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 -100 0 0 {name=Rl5 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l13 lab=rl4}
C {devices/lab_pin.sym} 880 -70 0 0 {name=l14 lab=sum}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=Rf1 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 90 0 0 {name=l16 lab=sum}
C {devices/lab_pin.sym} 0 150 0 0 {name=l17 lab=rf1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l18 lab=vss}
T {feedback, 7 units to fb, 350 kOhm} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 120 0 0 {name=Rf2 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l19 lab=rf1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=rf2}
C {devices/lab_pin.sym} 200 120 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 120 0 0 {name=Rf3 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 90 0 0 {name=l22 lab=rf2}
C {devices/lab_pin.sym} 440 150 0 0 {name=l23 lab=rf3}
C {devices/lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 120 0 0 {name=Rf4 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 90 0 0 {name=l25 lab=rf3}
C {devices/lab_pin.sym} 660 150 0 0 {name=l26 lab=rf4}
C {devices/lab_pin.sym} 640 120 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 120 0 0 {name=Rf5 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 90 0 0 {name=l28 lab=rf4}
C {devices/lab_pin.sym} 880 150 0 0 {name=l29 lab=rf5}
C {devices/lab_pin.sym} 860 120 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 120 0 0 {name=Rf6 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l31 lab=rf5}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l32 lab=rf6}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 120 0 0 {name=Rf7 W=1 L=152.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 90 0 0 {name=l34 lab=rf6}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l35 lab=fb}
C {devices/lab_pin.sym} 1300 120 0 0 {name=l36 lab=vss}
T {Feedback capacitor} -40 280 0 0 0.5 0.5 {}
L 4 -40 310 2200 310 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cf model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l37 lab=sum}
C {devices/lab_pin.sym} 0 430 0 0 {name=l38 lab=fb}
T {0.13 pF across the feedback units, bottom plate on fb. The summing node carries about 0.18 pF of pair gates
and resistor bodies, which against 146 kOhm would raise the gain from about 6 MHz. Cf holds the divider at 5/12 there.} 40 440 0 0 0.2 0.2 {}
