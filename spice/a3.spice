* =============================================================================
* a3.spice: compensation summer with the trimmed lag
* =============================================================================

* out is vc; fb returns the feedback network and is joined to out above

.subckt a3 vdd vss ib vclamp frac vref out fb fon_b
+ lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b

* amplifier, rz joined to comp: the 10.5 kOhm nulling resistor, whose zero
* leaves no shelf in the loop gain where A3 works as a follower
xamp    vdd vss ib vref sum out cc cc  opamp

* input resistors and lag bank, a drawn leaf
xnet    vss vclamp frac vref sum fb fon_b
+       lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b  a3_network

* wiring estimate
* Only the wires between the amplifier's leaf and the network's leaf are
* estimated here, because no extraction of either one holds them. The summing
* node's wire is taken as long as A2's input wires.
cw_sum  sum    vss  30f
cw_out  out    vss  40f

.ends a3
