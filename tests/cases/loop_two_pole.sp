* loop_two_pole: ideal two-pole amplifier as a follower through Rout into Cload
* =============================================================================
* loop_two_pole.sp: known loop gain for the loop probe
* =============================================================================

* The probe sits on either side of rout (probe_side = 1 puts rout on the
* amplifier side), so that the injected current divides between two
* impedances of the same order near the crossover.

.param probe_side = 1  rout = 2k  cload = 20p

* gain 1e4, poles at 1 kHz and 30 MHz
eamp    n1      0       0       load    1e4
rpole1  n1      n2      1k
cpole1  n2      0       159.155n
ebuf1   n3      0       n2      0       1
rpole2  n3      n4      1k
cpole2  n4      0       5.30516p
ebuf2   amp     0       n4      0       1

* output resistor on either side of the probe, load at the inverting input
rside_a amp     out     {probe_side * rout + (1 - probe_side) * 1m}
rside_f fb      load    {(1 - probe_side) * rout + probe_side * 1m}
cl      load    0       {cload}

vprobe  fb      out     dc 0 ac 1
iprobe  0       out     dc 0 ac 0

.control
set num_threads=1
set loop_start = 0.1
set loop_output = out
set loop_record = loop_two_pole
source $ROOT/benches/loop_probe.inc
.endc
.end
