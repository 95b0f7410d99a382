* ctrl_truth: switch driver outputs over a fixed set of input vectors
* =============================================================================
* ctrl_truth.sp: truth table of ctrl with A3's switch gates as load
* =============================================================================

vdd      vdd       0         {vdd}
vref     vref      0         {vref}

xctrl    vdd 0 range c0 c1 c2 c3 c4 c5 l0 l1 l2 l3 l4 l5 f0 f1 f2 f3 f4 f5 f6
+        fon_b lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b  ctrl

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------

* Each pin follows a 0/1 waveform that the control section writes from the
* vector table, scaled to the supply.
vrange   range_in  0  pwl(0 0 1 0)
vc0      c0_in     0  pwl(0 0 1 0)
vc1      c1_in     0  pwl(0 0 1 0)
vc2      c2_in     0  pwl(0 0 1 0)
vc3      c3_in     0  pwl(0 0 1 0)
vc4      c4_in     0  pwl(0 0 1 0)
vc5      c5_in     0  pwl(0 0 1 0)
vl0      l0_in     0  pwl(0 0 1 0)
vl1      l1_in     0  pwl(0 0 1 0)
vl2      l2_in     0  pwl(0 0 1 0)
vl3      l3_in     0  pwl(0 0 1 0)
vl4      l4_in     0  pwl(0 0 1 0)
vl5      l5_in     0  pwl(0 0 1 0)
vf0      f0_in     0  pwl(0 0 1 0)
vf1      f1_in     0  pwl(0 0 1 0)
vf2      f2_in     0  pwl(0 0 1 0)
vf3      f3_in     0  pwl(0 0 1 0)
vf4      f4_in     0  pwl(0 0 1 0)
vf5      f5_in     0  pwl(0 0 1 0)
vf6      f6_in     0  pwl(0 0 1 0)

erange   range     0  range_in 0  {vdd}
ec0      c0        0  c0_in    0  {vdd}
ec1      c1        0  c1_in    0  {vdd}
ec2      c2        0  c2_in    0  {vdd}
ec3      c3        0  c3_in    0  {vdd}
ec4      c4        0  c4_in    0  {vdd}
ec5      c5        0  c5_in    0  {vdd}
el0      l0        0  l0_in    0  {vdd}
el1      l1        0  l1_in    0  {vdd}
el2      l2        0  l2_in    0  {vdd}
el3      l3        0  l3_in    0  {vdd}
el4      l4        0  l4_in    0  {vdd}
el5      l5        0  l5_in    0  {vdd}
ef0      f0        0  f0_in    0  {vdd}
ef1      f1        0  f1_in    0  {vdd}
ef2      f2        0  f2_in    0  {vdd}
ef3      f3        0  f3_in    0  {vdd}
ef4      f4        0  f4_in    0  {vdd}
ef5      f5        0  f5_in    0  {vdd}
ef6      f6        0  f6_in    0  {vdd}

* -----------------------------------------------------------------------------
* Loads: the switch gates of A3 that each output drives
* -----------------------------------------------------------------------------

* The devices of spice/a3.spice with every channel terminal at vref, where
* the summing node and the capacitor plates sit. The series pairs' wells are
* on their middle node, which is also near vref.

* fraction switch
xlf1     vref fon_b   vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xlf2     vref fon_b   vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* series pairs
xlqa     vref lswq_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlqb     vref lswq_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlha     vref lswh_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlhb     vref lswh_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1a     vref lsw1_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1b     vref lsw1_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2a     vref lsw2_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2b     vref lsw2_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4a     vref lsw4_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4b     vref lsw4_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl8a     vref lsw8_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xl8b     vref lsw8_b  vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=16  l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xl16a    vref lsw16_b vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=32  l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xl16b    vref lsw16_b vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=32  l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xl32a    vref lsw32_b vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=64  l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xl32b    vref lsw32_b vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=64  l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xl20a    vref lsw20_b vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xl20b    vref lsw20_b vref vref  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* plate shunts
xlhq     vref lswq_b  vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlhh     vref lswh_b  vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlh1     vref lsw1_b  vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlh2     vref lsw2_b  vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlh4     vref lsw4_b  vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlh8     vref lsw8_b  vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlh16    vref lsw16_b vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlh32    vref lsw32_b vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlh20    vref lsw20_b vref 0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
save v(vdd) v(fon_b) v(lswq_b) v(lswh_b) v(lsw1_b) v(lsw2_b) v(lsw4_b)
+    v(lsw8_b) v(lsw16_b) v(lsw32_b) v(lsw20_b)

* -----------------------------------------------------------------------------
* Vector table
* -----------------------------------------------------------------------------

*  1      all zero
*  2      all ones
*  3      range alone
*  4-9    each comp bit alone, range 0
*  10-15  each comp bit with range 1
*  16     comp 63, range 0
*  17-22  each lag bit alone, C-fast off (long mode)
*  23-29  each C-fast bit alone, lag 0
*  30-35  each lag bit with C-fast on (short mode)
*  36-41  mixed lag codes in both modes
*  42-43  the same lag code across a change of mode
*  44     all zero again
compose range values 0 1 1  0 0 0 0 0 0   1 1 1 1 1 1   0  0 0 0 0 0 0
+                    0 0 0 0 0 0 0   0 0 0 0 0 0   0 0 0 0 0 0   1 1  0
compose comp  values 0 63 0 1 2 4 8 16 32  1 2 4 8 16 32  63 0 0 0 0 0 0
+                    0 0 0 0 0 0 0   0 0 0 0 0 0   0 0 0 0 0 0   24 24 0
compose lag   values 0 63 0 0 0 0 0 0 0    0 0 0 0 0 0    0  1 2 4 8 16 32
+                    0 0 0 0 0 0 0   1 2 4 8 16 32  21 42 63 21 42 63  10 10 0
compose cfast values 0 127 0 0 0 0 0 0 0   0 0 0 0 0 0    0  0 0 0 0 0 0
+                    1 2 4 8 16 32 64  1 8 16 64 2 4  0 0 0 127 73 1  0 49 0

let count  = length(range)
let period = 1u
let edge   = 1n

define bit(code, weight) floor(code / weight) - 2 * floor(code / (2 * weight))

let bit_range = range
let bit_c0 = bit(comp, 1)
let bit_c1 = bit(comp, 2)
let bit_c2 = bit(comp, 4)
let bit_c3 = bit(comp, 8)
let bit_c4 = bit(comp, 16)
let bit_c5 = bit(comp, 32)
let bit_l0 = bit(lag, 1)
let bit_l1 = bit(lag, 2)
let bit_l2 = bit(lag, 4)
let bit_l3 = bit(lag, 8)
let bit_l4 = bit(lag, 16)
let bit_l5 = bit(lag, 32)
let bit_f0 = bit(cfast, 1)
let bit_f1 = bit(cfast, 2)
let bit_f2 = bit(cfast, 4)
let bit_f3 = bit(cfast, 8)
let bit_f4 = bit(cfast, 16)
let bit_f5 = bit(cfast, 32)
let bit_f6 = bit(cfast, 64)

* -----------------------------------------------------------------------------
* Expected switch states
* -----------------------------------------------------------------------------

* The fraction switch is closed only with range 1 and a comp code that is
* not zero. With C-fast off the 20 fixed units and the unit bank follow lag
* bits 0 to 5 (12.3 + 0.6 * code us); with any C-fast bit set the fixed units
* are out, lag bits 0 to 5 select the quarter unit, the second half unit and
* units 1, 2, 4 and 8 (0.3 + 0.15 * code us), and units 16 and 32 are out.
* Every gate is active low, so an output is high where its switch is open.
let short = cfast gt 0
let long  = 1 - short

let closed_fon_b   = range * (comp gt 0)
let closed_lswq_b  = short * bit_l0
let closed_lswh_b  = short * bit_l1
let closed_lsw1_b  = long * bit_l0 + short * bit_l2
let closed_lsw2_b  = long * bit_l1 + short * bit_l3
let closed_lsw4_b  = long * bit_l2 + short * bit_l4
let closed_lsw8_b  = long * bit_l3 + short * bit_l5
let closed_lsw16_b = long * bit_l4
let closed_lsw32_b = long * bit_l5
let closed_lsw20_b = long

* The closed set must give A3's lag with the half unit that never leaves, at
* 0.6 us a unit; a vector where it does not counts as an error.
let units = 0.5 + 0.25 * closed_lswq_b + 0.5 * closed_lswh_b + closed_lsw1_b
+         + 2 * closed_lsw2_b + 4 * closed_lsw4_b + 8 * closed_lsw8_b
+         + 16 * closed_lsw16_b + 32 * closed_lsw32_b + 20 * closed_lsw20_b
let lag_us = long * (12.3 + 0.6 * lag) + short * (0.3 + 0.15 * lag)
let table_errors = count * mean(abs(0.6 * units - lag_us) gt 1e-6)

* -----------------------------------------------------------------------------
* Stimulus and run
* -----------------------------------------------------------------------------

* The braces keep [pwl] from being read as an index into the variable, in
* which case alter would change nothing and say nothing.
foreach input range c0 c1 c2 c3 c4 c5 l0 l1 l2 l3 l4 l5 f0 f1 f2 f3 f4 f5 f6
  let bits = bit_$input
  let points = vector(4 * count)
  let i = 0
  while i < count
    let points[4 * i]     = i * period + edge
    let points[4 * i + 1] = bits[i]
    let points[4 * i + 2] = (i + 1) * period
    let points[4 * i + 3] = bits[i]
    let i = i + 1
  end
  alter @v{$input}[pwl] = points
end

let step = period / 10
let stop = count * period
tran $&step $&stop
linearize

* -----------------------------------------------------------------------------
* Count of outputs off their rail, each read 0.1 us before the next vector
* -----------------------------------------------------------------------------

let supply = v(vdd)[0]
let errors = table_errors
foreach output fon_b lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b
  let wave = v($output)
  let high = 1 - closed_$output
  let i = 0
  while i < count
    let level = wave[10 * i + 9]
    if abs(level - high[i] * supply) gt 0.1 * supply
      let errors = errors + 1
      let vector_number = i + 1
      echo "off rail: vector $&vector_number, $output at $&level V"
    end
    let i = i + 1
  end
end

let checked = count * 10
echo "outputs_checked = $&checked"
echo "table_errors = $&table_errors"
echo "errors = $&errors"
.endc

.end
