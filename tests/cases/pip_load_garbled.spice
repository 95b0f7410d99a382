* pip_load_garbled.spice: a capacitor value that is no number
.subckt a1 vdd vss ib vc pip o1 fb range
X1 fb pip vss sky130_fd_pr__res_xhigh_po_0p35 l=678.51
Cw0 pip vss 1e-13
Cw1 pip fb ten
.ends
