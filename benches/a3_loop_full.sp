* a3_loop_full: A3 loop gain in the channel, every lag code in every mode
* =============================================================================
* a3_loop_full.sp: A3 loop gain, every lag code, compensation on and off
* =============================================================================

.include a3_loop.inc

* a3_loop's modes with every lag code run with the compensation on as well,
* in the same three C-fast settings
.control
set project = $ROOT
set all_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
foreach cfast 0 1 49
  foreach comp 0 1
    set codes = ( $all_codes )
    source $project/benches/a3_loop_sweep.inc
  end
end
.endc
.end
