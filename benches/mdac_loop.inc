* =============================================================================
* mdac_loop.inc: DAC amplifier loop gain at every code
* =============================================================================

* The deck that includes this file gives the source of vin and the load of
* out, and includes a4.spice.

.csparam vref = {vref}
.param dac_code = 0  logic_high = 3.3

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd      vdd     0        {vdd}
vrefsrc  vrefs   0        {vref}
rvref    vrefs   vref     10
ibias    vdd     ibias    10u
xbias    vdd 0 ibias vdd vdd vdd vdd ibdac vdd  bias

* -----------------------------------------------------------------------------
* Amplifier, probe and code bits
* -----------------------------------------------------------------------------

xdut     vdd 0 ibdac vin vref out fb b0 b1 b2 b3 b4 b5  a4

* probe, + on the feedback side
vprobe   fb      out      dc 0 ac 1
iprobe   0       out      dc 0 ac 0

* code bits through 1 kOhm
vb0      bs0     0        {logic_high * (floor(dac_code / 1)  - 2 * floor(dac_code / 2))}
vb1      bs1     0        {logic_high * (floor(dac_code / 2)  - 2 * floor(dac_code / 4))}
vb2      bs2     0        {logic_high * (floor(dac_code / 4)  - 2 * floor(dac_code / 8))}
vb3      bs3     0        {logic_high * (floor(dac_code / 8)  - 2 * floor(dac_code / 16))}
vb4      bs4     0        {logic_high * (floor(dac_code / 16) - 2 * floor(dac_code / 32))}
vb5      bs5     0        {logic_high * (floor(dac_code / 32) - 2 * floor(dac_code / 64))}
rb0      bs0     b0       1k
rb1      bs1     b1       1k
rb2      bs2     b2       1k
rb3      bs3     b3       1k
rb4      bs4     b4       1k
rb5      bs5     b5       1k

.control
set wr_singlescale
set wr_vecnames

* The sweep starts at 0.1 Hz because the dominant pole of the op-amp lies
* near 10 Hz, and the margin measurement wants a nearly real loop gain at its
* first point.
set loop_start = 0.1
set loop_output = out

let worst_mv = 0
let code = 0
while code < 64
  alterparam dac_code = $&code
  reset
  op
  let offset_mv = (v(out) - vref) * 1e3
  if abs(offset_mv) gt 10
    echo "mdac_loop: out is $&offset_mv mV from vref at code $&code"
    quit 1
  end
  if abs(offset_mv) gt abs(worst_mv)
    let worst_mv = offset_mv
  end
  set loop_record = loop_code$&code
  source $ROOT/benches/loop_probe.inc
  destroy all
  let code = code + 1
end
echo "out_offset_mv = $&worst_mv"
.endc
