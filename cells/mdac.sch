v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
mdac.sch: 6-bit R-2R multiplying DAC ladder
============================================} -400 -700 0 0 0.4 0.4 {}
T {Ladder} 0 -620 0 0 0.4 0.4 {}
T {one 200 kOhm unit, the same geometry everywhere so that every ratio is exact. L is the extracted length of the drawn snake (8 x 53.03 um).} 60 -510 0 0 0.2 0.2 {}
T {half of 2R, one unit} 60 -410 0 0 0.2 0.2 {}
T {R, one unit} 260 -570 0 0 0.2 0.2 {}
T {half of 2R, one unit} 460 -510 0 0 0.2 0.2 {}
T {half of 2R, one unit} 460 -410 0 0 0.2 0.2 {}
T {R, one unit} 660 -570 0 0 0.2 0.2 {}
T {half of 2R, one unit} 860 -510 0 0 0.2 0.2 {}
T {half of 2R, one unit} 860 -410 0 0 0.2 0.2 {}
T {R, one unit} 1060 -570 0 0 0.2 0.2 {}
T {half of 2R, one unit} 1260 -510 0 0 0.2 0.2 {}
T {half of 2R, one unit} 1260 -410 0 0 0.2 0.2 {}
T {R, one unit} 1460 -570 0 0 0.2 0.2 {}
T {half of 2R, one unit} 1660 -510 0 0 0.2 0.2 {}
T {half of 2R, one unit} 1660 -410 0 0 0.2 0.2 {}
T {R, one unit} 1860 -570 0 0 0.2 0.2 {}
T {half of 2R, one unit} 2060 -510 0 0 0.2 0.2 {}
T {half of 2R, one unit} 2060 -410 0 0 0.2 0.2 {}
T {termination, one unit} 2460 -510 0 0 0.2 0.2 {}
T {termination, one unit} 2460 -410 0 0 0.2 0.2 {}
T {Bit switches} 0 -320 0 0 0.4 0.4 {}
T {PMOS in its own well, tied to the leg. 40/0.5 keeps R_on near 750 Ohm at slow_cold, under 0.2% of 2R} 60 -210 0 0 0.2 0.2 {}
T {same as Msum5} 60 -90 0 0 0.2 0.2 {}
T {same as Msum5} 460 -210 0 0 0.2 0.2 {}
T {same as Msum5} 460 -90 0 0 0.2 0.2 {}
T {same as Msum5} 860 -210 0 0 0.2 0.2 {}
T {same as Msum5} 860 -90 0 0 0.2 0.2 {}
T {same as Msum5} 1260 -210 0 0 0.2 0.2 {}
T {same as Msum5} 1260 -90 0 0 0.2 0.2 {}
T {same as Msum5} 1660 -210 0 0 0.2 0.2 {}
T {same as Msum5} 1660 -90 0 0 0.2 0.2 {}
T {same as Msum5} 2060 -210 0 0 0.2 0.2 {}
T {same as Msum5} 2060 -90 0 0 0.2 0.2 {}
T {always on, matches the bit switch in series with every other leg} 2460 -90 0 0 0.2 0.2 {}
T {Bit drivers} 0 20 0 0 0.4 0.4 {}
T {small inverters, the load is one switch gate and one inverter} 60 90 0 0 0.2 0.2 {}
T {minimum width} 60 190 0 0 0.2 0.2 {}
T {small, twice the NMOS} 60 290 0 0 0.2 0.2 {}
T {minimum width} 60 390 0 0 0.2 0.2 {}
T {small, twice the NMOS} 460 90 0 0 0.2 0.2 {}
T {minimum width} 460 190 0 0 0.2 0.2 {}
T {small, twice the NMOS} 460 290 0 0 0.2 0.2 {}
T {minimum width} 460 390 0 0 0.2 0.2 {}
T {small, twice the NMOS} 860 90 0 0 0.2 0.2 {}
T {minimum width} 860 190 0 0 0.2 0.2 {}
T {small, twice the NMOS} 860 290 0 0 0.2 0.2 {}
T {minimum width} 860 390 0 0 0.2 0.2 {}
T {small, twice the NMOS} 1260 90 0 0 0.2 0.2 {}
T {minimum width} 1260 190 0 0 0.2 0.2 {}
T {small, twice the NMOS} 1260 290 0 0 0.2 0.2 {}
T {minimum width} 1260 390 0 0 0.2 0.2 {}
T {small, twice the NMOS} 1660 90 0 0 0.2 0.2 {}
T {minimum width} 1660 190 0 0 0.2 0.2 {}
T {small, twice the NMOS} 1660 290 0 0 0.2 0.2 {}
T {minimum width} 1660 390 0 0 0.2 0.2 {}
T {small, twice the NMOS} 2060 90 0 0 0.2 0.2 {}
T {minimum width} 2060 190 0 0 0.2 0.2 {}
T {small, twice the NMOS} 2060 290 0 0 0.2 0.2 {}
T {minimum width} 2060 390 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=sum}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=b3}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=b4}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=b5}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R5a W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=mid5}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R5b W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l4 lab=mid5}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l5 lab=leg5}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -560 0 0 {name=Rs5 W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l7 lab=vin}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l8 lab=tap4}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=R4a W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l10 lab=tap4}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l11 lab=mid4}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R4b W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l13 lab=mid4}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l14 lab=leg4}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -560 0 0 {name=Rs4 W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -590 0 0 {name=l16 lab=tap4}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l17 lab=tap3}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -500 0 0 {name=R3a W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l19 lab=tap3}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l20 lab=mid3}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=R3b W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l22 lab=mid3}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l23 lab=leg3}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -560 0 0 {name=Rs3 W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=l25 lab=tap3}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l26 lab=tap2}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=R2a W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l28 lab=tap2}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l29 lab=mid2}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R2b W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l31 lab=mid2}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l32 lab=leg2}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -560 0 0 {name=Rs2 W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -590 0 0 {name=l34 lab=tap2}
C {devices/lab_pin.sym} 1400 -530 0 0 {name=l35 lab=tap1}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -500 0 0 {name=R1a W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -530 0 0 {name=l37 lab=tap1}
C {devices/lab_pin.sym} 1600 -470 0 0 {name=l38 lab=mid1}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -400 0 0 {name=R1b W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l40 lab=mid1}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l41 lab=leg1}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -560 0 0 {name=Rs1 W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -590 0 0 {name=l43 lab=tap1}
C {devices/lab_pin.sym} 1800 -530 0 0 {name=l44 lab=tap0}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -500 0 0 {name=R0a W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -530 0 0 {name=l46 lab=tap0}
C {devices/lab_pin.sym} 2000 -470 0 0 {name=l47 lab=mid0}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=R0b W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l49 lab=mid0}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l50 lab=leg0}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -500 0 0 {name=Rta W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -530 0 0 {name=l52 lab=tap0}
C {devices/lab_pin.sym} 2400 -470 0 0 {name=l53 lab=midt}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -400 0 0 {name=Rtb W=0.69 L=423.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l55 lab=midt}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l56 lab=legt}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=Msum5 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l58 lab=sum}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l59 lab=leg5}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l60 lab=b5_bar}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l61 lab=leg5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=Mref5 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l62 lab=vref}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l63 lab=leg5}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l64 lab=b5_buf}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l65 lab=leg5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=Msum4 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l66 lab=sum}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l67 lab=leg4}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l68 lab=b4_bar}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l69 lab=leg4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -80 0 0 {name=Mref4 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l70 lab=vref}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l71 lab=leg4}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l72 lab=b4_buf}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l73 lab=leg4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=Msum3 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l74 lab=sum}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l75 lab=leg3}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l76 lab=b3_bar}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l77 lab=leg3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -80 0 0 {name=Mref3 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l78 lab=vref}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l79 lab=leg3}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l80 lab=b3_buf}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l81 lab=leg3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=Msum2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l82 lab=sum}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l83 lab=leg2}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l84 lab=b2_bar}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l85 lab=leg2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -80 0 0 {name=Mref2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l86 lab=vref}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l87 lab=leg2}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l88 lab=b2_buf}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l89 lab=leg2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=Msum1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l90 lab=sum}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l91 lab=leg1}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l92 lab=b1_bar}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l93 lab=leg1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -80 0 0 {name=Mref1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l94 lab=vref}
C {devices/lab_pin.sym} 1620 -110 0 0 {name=l95 lab=leg1}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l96 lab=b1_buf}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l97 lab=leg1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -200 0 0 {name=Msum0 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l98 lab=sum}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l99 lab=leg0}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l100 lab=b0_bar}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l101 lab=leg0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -80 0 0 {name=Mref0 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l102 lab=vref}
C {devices/lab_pin.sym} 2020 -110 0 0 {name=l103 lab=leg0}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l104 lab=b0_buf}
C {devices/lab_pin.sym} 2020 -80 0 0 {name=l105 lab=leg0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -80 0 0 {name=Mdummy L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l106 lab=vref}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l107 lab=legt}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l109 lab=legt}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=Minv5p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l110 lab=b5_bar}
C {devices/lab_pin.sym} 20 70 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l112 lab=b5}
C {devices/lab_pin.sym} 20 100 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=Minv5n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l114 lab=b5_bar}
C {devices/lab_pin.sym} 20 230 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l116 lab=b5}
C {devices/lab_pin.sym} 20 200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=Mbuf5p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l118 lab=b5_buf}
C {devices/lab_pin.sym} 20 270 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l120 lab=b5_bar}
C {devices/lab_pin.sym} 20 300 0 0 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=Mbuf5n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l122 lab=b5_buf}
C {devices/lab_pin.sym} 20 430 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l124 lab=b5_bar}
C {devices/lab_pin.sym} 20 400 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 100 0 0 {name=Minv4p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l126 lab=b4_bar}
C {devices/lab_pin.sym} 420 70 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l128 lab=b4}
C {devices/lab_pin.sym} 420 100 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=Minv4n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l130 lab=b4_bar}
C {devices/lab_pin.sym} 420 230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l132 lab=b4}
C {devices/lab_pin.sym} 420 200 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=Mbuf4p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l134 lab=b4_buf}
C {devices/lab_pin.sym} 420 270 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l136 lab=b4_bar}
C {devices/lab_pin.sym} 420 300 0 0 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=Mbuf4n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l138 lab=b4_buf}
C {devices/lab_pin.sym} 420 430 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l140 lab=b4_bar}
C {devices/lab_pin.sym} 420 400 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=Minv3p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l142 lab=b3_bar}
C {devices/lab_pin.sym} 820 70 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l144 lab=b3}
C {devices/lab_pin.sym} 820 100 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=Minv3n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l146 lab=b3_bar}
C {devices/lab_pin.sym} 820 230 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l148 lab=b3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=Mbuf3p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l150 lab=b3_buf}
C {devices/lab_pin.sym} 820 270 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l152 lab=b3_bar}
C {devices/lab_pin.sym} 820 300 0 0 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=Mbuf3n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l154 lab=b3_buf}
C {devices/lab_pin.sym} 820 430 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l156 lab=b3_bar}
C {devices/lab_pin.sym} 820 400 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 100 0 0 {name=Minv2p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l158 lab=b2_bar}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l160 lab=b2}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l161 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=Minv2n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l162 lab=b2_bar}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l164 lab=b2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=Mbuf2p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l166 lab=b2_buf}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l168 lab=b2_bar}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=Mbuf2n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l170 lab=b2_buf}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l172 lab=b2_bar}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 100 0 0 {name=Minv1p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l174 lab=b1_bar}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l176 lab=b1}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=Minv1n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l178 lab=b1_bar}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l180 lab=b1}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=Mbuf1p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l182 lab=b1_buf}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l184 lab=b1_bar}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=Mbuf1n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l186 lab=b1_buf}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l188 lab=b1_bar}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 100 0 0 {name=Minv0p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l190 lab=b0_bar}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l192 lab=b0}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 200 0 0 {name=Minv0n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l194 lab=b0_bar}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l196 lab=b0}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=Mbuf0p L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l198 lab=b0_buf}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l200 lab=b0_bar}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=Mbuf0n L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l202 lab=b0_buf}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l204 lab=b0_bar}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l205 lab=vss}
