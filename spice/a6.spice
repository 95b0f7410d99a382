* =============================================================================
* a6.spice: electrode neutralization, driver and Cinj array
* =============================================================================

* out is vn; fb returns the feedback network and is joined to out above

.subckt a6 vdd vss ib vc vref pip out fb b0 b1 b2 b3 b4 b5 b6

* driver and array
xdrv    vdd vss ib vc sum out                           driver
xarray  vdd vss pip out vc b0 b1 b2 b3 b4 b5 b6         cinj

* gain of 12/5 about vref, a drawn leaf
xfb     vss vref sum fb                                 a6_feedback

* wiring estimate
* The summing node runs from the network's leaf to the driver's input, a wire
* between two leaves that no extraction of either one holds.
cw_sum  sum    vss  10f

.ends a6
