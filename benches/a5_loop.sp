* A5 loop gain at every code
* =============================================================================
* a5_loop.sp: A5 output amplifier loop gain, every code
* =============================================================================

.include ../spice/a4.spice

* vc, A3's output at rest, about 100 Ohm
va3      a3out   0        {vref}
xrvc     a3out   vin      0        sky130_fd_pr__res_high_po w=5.73 l=0.5

* A2's Rw into its non-inverting input, which A1's output, vref and the tap
* hold near 35 kOhm. The node returns to sources of its own, as in a4_loop.
va2      a2ref   0        {vref}
xrw1     out     rw1      0        sky130_fd_pr__res_high_po w=1 l=306.7
xrw2     rw1     rw2      0        sky130_fd_pr__res_high_po w=1 l=306.7
xrw3     rw2     rw3      0        sky130_fd_pr__res_high_po w=1 l=306.7
xrw4     rw3     rw4      0        sky130_fd_pr__res_high_po w=1 l=306.7
xrw5     rw4     a2inp    0        sky130_fd_pr__res_high_po w=1 l=306.7
ra2o1    a2inp   a2ref    100k
ra2ref   a2inp   a2ref    100k
ra2tap   a2inp   0        150k

* 2 pF as in a4_loop, more than the leak wire and Rw's own capacitance
cload    out     0        2p

.include mdac_loop.inc
.end
