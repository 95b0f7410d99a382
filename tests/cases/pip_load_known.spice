* pip_load_known.spice: hand-written A1 with known pip load
* pip: 100 fF to vss, 30 fF to fb (two pieces), 2 fF to vc, 0.5 fF to o1
* total 132.5 fF; Rf has r1 on pip
.subckt bias vdd vss ibias ib1
C0 ib1 vss 50f
.ends bias
.subckt a1 vdd vss ib vc pip o1 fb range
X0 o1 pip tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X1 fb pip vss sky130_fd_pr__res_xhigh_po_0p35 l=678.51
X2 pip fb sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
Cw0 pip vss 1e-13
Cw1 fb pip 2.0e-14
Cw2 pip fb 10f
Cw3 vc pip 0.002p
Cw4 o1
+ pip 5e-16
Cw5 o1 vss 7e-14
Cw6 pip pip 1e-14
.ends
