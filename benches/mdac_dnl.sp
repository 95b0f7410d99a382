* mdac_dnl: R-2R ladder steps at every code, ideal amplifier at sum
* =============================================================================
* mdac_dnl.sp: ladder DNL over all 64 codes, vin on both sides of vref
* =============================================================================

.param swing = 1.2

vdd      vdd      0        {vdd}
vref     vref     0        {vref}
vin      vin      0        {vref - swing}

* -----------------------------------------------------------------------------
* Ladder and the amplifier that holds sum at vref
* -----------------------------------------------------------------------------

xdut     vdd 0 vin vref sum b0 b1 b2 b3 b4 b5  mdac

eamp     out      vref     vref     sum      1e7
rfb      out      sum      200k

* -----------------------------------------------------------------------------
* Code bits at vdd from one swept code
* -----------------------------------------------------------------------------

* Half a code is added before each floor, so that a swept value a little
* under an integer still sets that integer's bits.
vcode    code     0        0
bb0      b0       0        v = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bb1      b1       0        v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bb2      b2       0        v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bb3      b3       0        v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bb4      b4       0        v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5      b5       0        v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

.control
set wr_singlescale
set wr_vecnames

* vin below vref, then above
dc vcode 0 63 1
let fraction = (v(out) - v(vref)) / (v(vref) - v(vin))
wrdata mdac_dnl_low.dat fraction

alterparam swing = -1.2
reset
dc vcode 0 63 1
let fraction = (v(out) - v(vref)) / (v(vref) - v(vin))
wrdata mdac_dnl_high.dat fraction
.endc

.end
