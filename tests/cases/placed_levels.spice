* placed_levels.spice: a top placing one level twice and a leaf once
.subckt top a b vss
xlevel1 a b vss level
xlevel2 b a vss level
xleaf   a b vss leaf
xr1     a b vss sky130_fd_pr__res_high_po w=1 l=10
.ends top

.subckt level a b vss
xleaf a b vss leaf
.ends level

.subckt leaf a b vss
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=100 mult=1 m=1
.ends leaf
