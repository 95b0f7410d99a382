* =============================================================================
* a2.spice: difference amplifier for the current output
* =============================================================================

.subckt a2 vdd vss ib o1 vc leak vref out fb

* amplifier, rz joined to comp: the 10.5 kOhm nulling resistor
xamp  vdd vss ib inp inn out cc cc        opamp

* matched resistors, a drawn leaf
xnet  vss o1 vc leak vref inp inn fb      a2_network

* wiring estimate
* The wires from the network's leaf to the op-amp's inputs run between two
* leaves, so no extraction of either one holds them.
cw_inp  inp  vss  30f
cw_inn  inn  vss  30f

.ends a2
