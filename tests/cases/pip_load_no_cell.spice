* pip_load_no_cell.spice: a netlist without A1
.subckt bias vdd vss ibias ib1
C0 ib1 vss 50f
.ends bias
