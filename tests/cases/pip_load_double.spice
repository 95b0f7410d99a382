* pip_load_double.spice: the known case with every pip capacitor doubled
* pip: 200 fF to vss, 60 fF to fb, 4 fF to vc, 1 fF to o1
* total 265 fF; Rf has r1 on pip
.subckt bias vdd vss ibias ib1
C0 ib1 vss 50f
.ends bias
.subckt a1 vdd vss ib vc pip o1 fb range
X0 o1 pip tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
X1 fb pip vss sky130_fd_pr__res_xhigh_po_0p35 l=678.51
X2 pip fb sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
Cw0 pip vss 2e-13
Cw1 fb pip 4.0e-14
Cw2 pip fb 20f
Cw3 vc pip 0.004p
Cw4 o1
+ pip 1e-15
Cw5 o1 vss 7e-14
Cw6 pip pip 1e-14
.ends
