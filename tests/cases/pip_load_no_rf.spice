* pip_load_no_rf.spice: A1 without its feedback resistor
.subckt a1 vdd vss ib vc pip o1 fb range
Cw0 pip vss 1e-13
.ends
