* =============================================================================
* channel_loop.inc: the channel's sources for a loop opened inside it
* =============================================================================

* The deck that includes this file places hauclamp_core as xdut with one
* amplifier's output apart from its feedback return fb, and the probe
* between them, ahead of the amplifier's feedback network and every load.

.include ../spice/a2.spice
.include ../spice/a3.spice
.include ../spice/a4.spice
.include ../spice/a6.spice
.include ../spice/hauclamp.spice
.include cell.inc
.include static_logic.inc
.include logic_pins.inc

.csparam supply_v = {vdd}

vdd      vdd      0        {vdd}
vrefsrc  vref_src 0        {vref}
rvref    vref_src vref     10
ibias    vdd      ibias    10u
ciout    iout     0        10p
vclsrc   vcl_src  0        {vref}
rclamp   vcl_src  vclamp   50
* the specification's cell unless a bench sets cell_rs
.param cell_rs = 4meg
xcell    pip      vref     cell rs={cell_rs}

* KLU shortens each operating point by a third, and the benches run no
* .noise. keepopinfo keeps each AC run's operating point for the check.
.options klu keepopinfo
