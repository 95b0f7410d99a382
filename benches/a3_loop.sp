* a3_loop: A3 loop gain in the channel at every lag code and mode
* =============================================================================
* a3_loop.sp: A3 loop gain in the channel, every lag code and mode
* =============================================================================

.include a3_loop.inc

* With C-fast off, every lag code with the compensation off and the codes of
* single bits and both ends with it on; with C-fast at code 1 (the short lag
* with the least neutralization, which A3's margin passes through as C-fast
* is raised from 0) and at code 49 (which neutralizes the specification's
* electrode at tt), those codes with the compensation off and on. Over every
* code, A3's margin is least at lag 0 or 63 in each of these modes, and
* make a3_margins runs every code in every mode. The compensation runs at
* code 1: A3's margin at its crossover is the same at every code whose own
* loop through the cell is stable, while at code 24 that loop crosses over
* below the trimmed lag, where the step benches judge it.
.control
set project = $ROOT
set all_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
set bit_codes = ( 0 1 2 4 8 16 32 63 )
set cfast = 0
set comp = 0
set codes = ( $all_codes )
source $project/benches/a3_loop_sweep.inc
set comp = 1
set codes = ( $bit_codes )
source $project/benches/a3_loop_sweep.inc
foreach cfast 1 49
  foreach comp 0 1
    set codes = ( $bit_codes )
    source $project/benches/a3_loop_sweep.inc
  end
end
.endc
.end
