* A4 loop gain at six codes
* =============================================================================
* a4_loop.sp: A4 output amplifier loop gain
* =============================================================================

.include ../spice/a4.spice

.csparam vdd  = {vdd}
.csparam vref = {vref}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd      vdd     0        {vdd}
vrefsrc  vrefs   0        {vref}
rvref    vrefs   vref     10
ibias    vdd     ibias    10u
xbias    vdd 0 ibias vdd vdd vdd ib4  bias

* -----------------------------------------------------------------------------
* A4 with its neighbours
* -----------------------------------------------------------------------------

* A2's output and A3's summing node are low-impedance nodes of their own at the
* vref potential. Returning them to the vref pin would close a false positive
* loop through its 10 Ohm.
va2      a2out   0        {vref}
riout    a2out   iout     100
va3      a3sum   0        {vref}

xdut     vdd 0 ib4 iout vref out fb b0 b1 b2 b3 b4 b5  a4

* A3 fraction input and pin
rload    out     a3sum    250k
cload    out     0        2p

* probe, + on the feedback side
vprobe   fb      out      dc 0 ac 1
iprobe   0       out      dc 0 ac 0

* code bits through 1 kOhm
vb0      bs0     0        0
vb1      bs1     0        0
vb2      bs2     0        0
vb3      bs3     0        0
vb4      bs4     0        0
vb5      bs5     0        0
rb0      bs0     b0       1k
rb1      bs1     b1       1k
rb2      bs2     b2       1k
rb3      bs3     b3       1k
rb4      bs4     b4       1k
rb5      bs5     b5       1k

.control
set wr_singlescale
set wr_vecnames
let codes = vector(6)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 21
let codes[3] = 32
let codes[4] = 42
let codes[5] = 63

* operating point at every code
let worst_mv = 0
let failed = 0
let n = 0
while n < 6
  let code = codes[n]
  let k = 0
  while k < 6
    let level = 3.3 * (code - 2 * floor(code / 2))
    let code = floor(code / 2)
    alter vb{$&k} dc = $&level
    let k = k + 1
  end
  op
  let offset_mv = (v(out) - vref) * 1e3
  let code = codes[n]
  if abs(offset_mv) gt abs(worst_mv)
    let worst_mv = offset_mv
  end
  if abs(offset_mv) gt 10
    echo "a4_loop: out is $&offset_mv mV from vref at code $&code"
    let failed = 1
  end
  let n = n + 1
end

* loop gain at every code, only from a sound operating point. The sweep starts
* at 0.1 Hz because the dominant pole of the op-amp lies near 10 Hz, and the
* margin script wants a nearly real loop gain at its first point.
if failed eq 0
  echo "out_offset_mv = $&worst_mv"
  let n = 0
  while n < 6
    let code = codes[n]
    let k = 0
    while k < 6
      let level = 3.3 * (code - 2 * floor(code / 2))
      let code = floor(code / 2)
      alter vb{$&k} dc = $&level
      let k = k + 1
    end
    let code = codes[n]
    set name = $&code

    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 0.1 1g
    set voltage_plot = $curplot
    let tv = -v(out) / v(fb)

    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 0.1 1g
    let ib = -i(vprobe)
    let ia = 1 - ib
    let ti = -ia / ib
    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    wrdata loop_code{$name}.dat t

    destroy {$voltage_plot}
    destroy $curplot
    let n = n + 1
  end
end
.endc
.end
