* area_block.spice: three devices of known area
.subckt area_block a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad='0' as='0'
+ mult=1 m=2
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=100 mult=1 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=3 m=3
.ends area_block
