*ng_script
* =============================================================================
* a3_loop_sweep.inc: A3 loop gain at each lag code of one mode
* =============================================================================

* Sourced from a3_loop's control block once for each mode, which sets
* project (the project's root), cfast (the C-fast code), comp (the
* compensation code) and codes (the lag codes to run). The lag pins are set
* by alter, so that a code needs no reset of the circuit.
set loop_start = 0.1
set loop_output = a3_out

alterparam comp_code = $comp
alterparam cfast_code = $cfast
reset
foreach code $codes
  let bits = $code
  foreach bit 0 1 2 3 4 5
    let level = 3.3 * (floor(bits / 2^$bit) - 2 * floor(bits / 2^($bit + 1)))
    alter vlag$bit dc = $&level
  end
  set loop_record = loop_lag{$code}_comp{$comp}_cfast{$cfast}
  source $project/benches/loop_probe.inc

  * operating point of the current injection's run
  setplot previous
  let vc_offset = v(fb) - v(vref)
  let o1_offset = v(o1) - v(vref)
  if abs(vc_offset) > 0.02 or abs(o1_offset) > 0.05
    echo "a3_loop: operating point fails at lag $code, comp $comp, C-fast $cfast: vc $&vc_offset V, o1 $&o1_offset V from vref"
    quit 1
  end
  destroy all
end
