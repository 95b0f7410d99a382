* cinj_step: neutralized capacitance of the injection array at every code
* =============================================================================
* cinj_step.sp: array capacitance seen from vc at every C-fast code
* =============================================================================

* vn follows vc with A6's gain about vref, so the capacitance that vc drives
* into pip is Cinj + (alpha - 1) * C(vn). The record holds it in pF.

.csparam supply = {vdd}
.param alpha = 2.4

vdd      vdd      0        {vdd}
vref     vref     0        {vref}
vpip     pip      0        dc {vref} ac 0
vvc      vc       0        dc {vref} ac 1
evn      vn       vref     vc       vref     {alpha}

xdut     vdd 0 pip vn vc b0 b1 b2 b3 b4 b5 b6  cinj

vb0      b0       0        0
vb1      b1       0        0
vb2      b2       0        0
vb3      b3       0        0
vb4      b4       0        0
vb5      b5       0        0
vb6      b6       0        0

.control
set wr_singlescale
set wr_vecnames
let frequency = 1e4
let capacitance_pf = vector(128)

let code = 0
while code < 128
  let bit = 0
  while bit < 7
    let level = supply * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 $&frequency $&frequency
  let const.capacitance_pf[code] = imag(i(vpip)) / (2 * pi * const.frequency) * 1e12
  destroy all
  let code = code + 1
end

* record of code against capacitance
setplot new
let code = vector(128)
let capacitance = const.capacitance_pf
setscale code
wrdata cinj_step.dat capacitance
.endc

.end
