* a3_network: lag of A3's network at every code, C-fast off and on
* =============================================================================
* a3_network.sp: lag of A3's network at every code, ideal amplifier
* =============================================================================

* The amplifier drives fb from the summing node as A3's op-amp does, so that
* vclamp to fb is -(R3f / R3a) / (1 + s * lag). The lag is read from -1 / H
* at 10 kHz, as comp_step reads it on the channel.

.csparam supply = {vdd}

vref     vref     0        {vref}
vcmd     vclamp   0        dc {vref} ac 1
vfrac    frac     0        {vref}

xdut     0 vclamp frac vref sum fb fon_b lswq_b lswh_b lsw1_b lsw2_b lsw4_b
+        lsw8_b lsw16_b lsw32_b lsw20_b  a3_network
efb      fb       vref     vref     sum      1e5

* gates, active low, set for each code below; the fraction switch is open
vfon     fon_b    0        {vdd}
vlswq    lswq_b   0        {vdd}
vlswh    lswh_b   0        {vdd}
vlsw1    lsw1_b   0        {vdd}
vlsw2    lsw2_b   0        {vdd}
vlsw4    lsw4_b   0        {vdd}
vlsw8    lsw8_b   0        {vdd}
vlsw16   lsw16_b  0        {vdd}
vlsw32   lsw32_b  0        {vdd}
vlsw20   lsw20_b  0        {vdd}

* Reference of ideal parts with a known lag, 400 kOhm across 1.5 pF times
* (20.5 + code), measured by the same lines as the network. Its lag, line
* and step must come out at their known values, or the run stops.
vrcmd    rcmd     0        dc {vref} ac 1
rra      rcmd     rsum     400k
rrf      rfb      rsum     400k
cref     rfb      rsum     30.75p
eref     rfb      vref     vref     rsum     1e5

.control
let frequency = 1e4
let lag_long  = vector(64)
let lag_short = vector(64)
let lag_ref   = vector(64)

* ctrl's table: with C-fast off the unit bank follows the code over the 20
* fixed units; with C-fast on the bits move down one place from the quarter
* unit and units 16, 32 and the fixed units are out
let mode = 0
while mode < 2
  let long  = 1 - mode
  let short = mode
  let code = 0
  while code < 64
    let b0 = floor(code / 1)  - 2 * floor(code / 2)
    let b1 = floor(code / 2)  - 2 * floor(code / 4)
    let b2 = floor(code / 4)  - 2 * floor(code / 8)
    let b3 = floor(code / 8)  - 2 * floor(code / 16)
    let b4 = floor(code / 16) - 2 * floor(code / 32)
    let b5 = floor(code / 32) - 2 * floor(code / 64)
    let gate_q  = supply * (1 - short * b0)
    let gate_h  = supply * (1 - short * b1)
    let gate_1  = supply * (1 - long * b0 - short * b2)
    let gate_2  = supply * (1 - long * b1 - short * b3)
    let gate_4  = supply * (1 - long * b2 - short * b4)
    let gate_8  = supply * (1 - long * b3 - short * b5)
    let gate_16 = supply * (1 - long * b4)
    let gate_32 = supply * (1 - long * b5)
    let gate_20 = supply * (1 - long)
    alter vlswq  dc = $&gate_q
    alter vlswh  dc = $&gate_h
    alter vlsw1  dc = $&gate_1
    alter vlsw2  dc = $&gate_2
    alter vlsw4  dc = $&gate_4
    alter vlsw8  dc = $&gate_8
    alter vlsw16 dc = $&gate_16
    alter vlsw32 dc = $&gate_32
    alter vlsw20 dc = $&gate_20
    let reference = 1.5e-12 * (20.5 + code)
    alter cref = $&reference

    ac lin 1 $&frequency $&frequency
    foreach output fb rfb
      let inverse = -1 / v($output)
      let lag_$output = imag(inverse) / real(inverse) / (2 * pi * const.frequency)
    end
    if mode eq 0
      let const.lag_long[code] = lag_fb
      let const.lag_ref[code] = lag_rfb
    else
      let const.lag_short[code] = lag_fb
    end
    destroy all
    let code = code + 1
  end
  let mode = mode + 1
end

* least-squares line of each mode, and the worst deviation from it in steps
* and in per cent of the lag. A parabola, 1 + code^2 / 63, has its line at
* slope 1 and deviates by 31 / 3 steps at both ends.
let code = vector(64)
let lag_bow = 1 + code * code / 63
let failed = 0
foreach record ref bow long short
  let lags = lag_$record
  let slope = (mean(code * lags) - mean(code) * mean(lags)) / (mean(code * code) - mean(code) ^ 2)
  let intercept = mean(lags) - slope * mean(code)
  let deviation = abs(lags - intercept - slope * code)
  let inl_$record = vecmax(deviation) / slope
  let pct_$record = 100 * vecmax(deviation / lags)
  let step_$record = slope
  let zero_$record = lags[0]
  let top_$record = lags[63]
  if vecmin(lags) le 0
    let failed = 1
  end
end

* known answer: 0.6 us a code from 12.3 us, on a straight line
let ref_error = abs(step_ref / 0.6e-6 - 1) + abs(zero_ref / 12.3e-6 - 1) + abs(top_ref / 50.1e-6 - 1)
if ref_error gt 1e-4 or inl_ref gt 1e-3
  echo "a3_network: the reference lag reads $&zero_ref to $&top_ref s, step $&step_ref s, not 12.3 to 50.1 us in 0.6 us steps"
  quit 1
end
if abs(inl_bow * 3 / 31 - 1) gt 1e-6
  echo "a3_network: the parabola deviates by $&inl_bow steps from its line, not 31 / 3"
  quit 1
end
if failed
  echo "a3_network: a lag at or below zero, so a code does not give a lag"
  quit 1
end

let inl_steps = (inl_long + inl_short + abs(inl_long - inl_short)) / 2
let error_pct = (pct_long + pct_short + abs(pct_long - pct_short)) / 2
let lag_zero_us = 1e6 * zero_long
let lag_top_us = 1e6 * top_long
let lag_step_us = 1e6 * step_long
let lag_short_zero_us = 1e6 * zero_short
let lag_short_top_us = 1e6 * top_short
let lag_short_step_us = 1e6 * step_short
echo "inl_steps = $&inl_steps"
echo "error_pct = $&error_pct"
echo "lag_zero_us = $&lag_zero_us"
echo "lag_top_us = $&lag_top_us"
echo "lag_step_us = $&lag_step_us"
echo "lag_short_zero_us = $&lag_short_zero_us"
echo "lag_short_top_us = $&lag_short_top_us"
echo "lag_short_step_us = $&lag_short_step_us"
.endc

.end
