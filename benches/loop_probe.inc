*ng_script
* =============================================================================
* loop_probe.inc: Middlebrook loop gain at vprobe and iprobe
* =============================================================================

* Sourced from a loop bench's control block, which sets loop_start (lowest
* frequency, Hz), loop_output (the amplifier side of the probe) and
* loop_record (the record's name). vprobe runs from the feedback return fb
* to loop_output, and iprobe injects into loop_output.

* voltage injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 $loop_start 1g
let tv = -v($loop_output) / v(fb)
set voltage_plot = $curplot

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 $loop_start 1g
let ib = -i(vprobe)
let ia = 1 - ib
let ti = ia / ib
let tv = {$voltage_plot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)

set wr_singlescale
set wr_vecnames
wrdata {$loop_record}.dat t
destroy {$voltage_plot}
