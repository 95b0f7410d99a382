* =============================================================================
* a3_loop.sp: A3 loop gain at every lag code, C-fast off and on
* =============================================================================

.include ../spice/a3.spice

.csparam supply_v = {vdd}
.param lag_code = 0  cfast_on = 0  logic_high = 3.3

vdd      vdd      0      {vdd}
vrefsrc  vref_src 0      {vref}
rvref    vref_src vref   10
ibias    vdd      ibias  10u
xbias    vdd 0 ibias vdd vdd ib3 vdd vdd vdd bias

* command and fraction sources, as the pin driver and A4
vclsrc   vcl_src  0      {vref}
rclamp   vcl_src  vclamp 50
vfrsrc   fr_src   0      {vref}
rfrac    fr_src   frac   100

* switch control, compensation off, C-fast on through its lowest pin
xctrl    vdd 0 range_in c0 c0 c0 c0 c0 c0 lag0 lag1 lag2 lag3 lag4 lag5
+        cfast0 c0 c0 c0 c0 c0 c0 fon_b
+        lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b ctrl
vrange   range_in 0 {logic_high}
vc0      c0       0 0
vcfast0  cfast0   0 {logic_high * cfast_on}
vlag0    lag0     0 {logic_high * (floor(lag_code / 1) - 2 * floor(lag_code / 2))}
vlag1    lag1     0 {logic_high * (floor(lag_code / 2) - 2 * floor(lag_code / 4))}
vlag2    lag2     0 {logic_high * (floor(lag_code / 4) - 2 * floor(lag_code / 8))}
vlag3    lag3     0 {logic_high * (floor(lag_code / 8) - 2 * floor(lag_code / 16))}
vlag4    lag4     0 {logic_high * (floor(lag_code / 16) - 2 * floor(lag_code / 32))}
vlag5    lag5     0 {logic_high * (floor(lag_code / 32) - 2 * floor(lag_code / 64))}

* A3 with the probe between its output and the feedback network
xa3      vdd 0 ib3 vclamp frac vref out fb fon_b
+        lswq_b lswh_b lsw1_b lsw2_b lsw4_b lsw8_b lsw16_b lsw32_b lsw20_b a3
vprobe   fb       out    dc 0 ac 1
iprobe   0        out    dc 0 ac 0

* Load: A1's input gate, A2's input, 100 kOhm into a node held by 100 kOhm
* to iout and the 150 kOhm tap to vss, and A5's ladder, 200 kOhm to its
* summing node. The resistors return to a source of their own, because
* through the 10 Ohm of the vref pin they would close a second loop into the
* amplifier's reference input.
cload    out      0        2p
vldsrc   load_ref 0        {vref}
rload    out      load_mid 100k
rloadf   load_mid load_ref 100k
rloadt   load_mid 0        150k
rladder  out      load_ref 200k

* C-fast array, up to 10 pF from vc to pip, taken whole to ground. pip follows
* vc up to about 300 kHz, so near A3's crossover the real load is smaller.
ccfast   out      0        10p

.control
set loop_start = 0.1
set loop_output = out
let mode = 0
while mode < 2
  alterparam cfast_on = $&mode
  let code = 0
  while code < 64
    alterparam lag_code = $&code
    reset
    op
    let offset = v(out) - v(vref)
    if abs(offset) > 0.01
      echo "a3_loop: output not at vref at lag code $&code, C-fast $&mode, offset $&offset V"
      quit 1
    end
    if mode eq 0
      set loop_record = loop_lag$&code
    else
      set loop_record = loop_lag_cfast$&code
    end
    source $ROOT/benches/loop_probe.inc
    let code = code + 1
  end
  let mode = mode + 1
end
.endc
.end
