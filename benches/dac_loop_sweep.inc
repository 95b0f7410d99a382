*ng_script
* =============================================================================
* dac_loop_sweep.inc: A4's or A5's loop gain at each code of its DAC
* =============================================================================

* Sourced from a4_loop's or a5_loop's control block once for each setting.
* It sets project (the project's root), dac (comp for A4, leak for A5),
* codes (the DAC codes to run), lag and cfast (the lag and C-fast codes),
* comp (the compensation code, used by A5's bench), rs_per_code (the cell's
* series resistance for each code of the DAC, or 0 for the specification's
* 4 MOhm, which code 0 always has) and prefix (the record's name before its
* code).
set loop_start = 0.1

foreach code $codes
  alterparam cfast_code = $cfast
  alterparam lag_code = $lag
  alterparam comp_code = $comp
  alterparam {$dac}_code = $code
  if $rs_per_code > 0 and $code > 0
    let rs = $code * $rs_per_code
    alterparam cell_rs = $&rs
  else
    alterparam cell_rs = 4e6
  end
  reset
  set loop_record = {$prefix}_code{$code}_lag{$lag}_cfast{$cfast}
  source $project/benches/loop_probe.inc

  * operating point of the current injection's run
  setplot previous
  let out_offset = v(fb) - v(vref)
  let vc_offset = v(vc) - v(vref)
  if abs(out_offset) > 0.05 or abs(vc_offset) > 0.02
    echo "$loop_output: operating point fails at $dac code $code, $prefix, lag $lag, C-fast $cfast: fb $&out_offset V, vc $&vc_offset V from vref"
    quit 1
  end
  destroy all
end
