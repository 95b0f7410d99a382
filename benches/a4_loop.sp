* A4 loop gain at every code
* =============================================================================
* a4_loop.sp: A4 output amplifier loop gain, every code
* =============================================================================

.include ../spice/a4.spice

* A2's output, a low-impedance node of its own at the vref potential.
* Returned to the vref pin, it would close a false positive loop through the
* pin's 10 Ohm.
va2      a2out   0        {vref}
riout    a2out   vin      100

* A3's fraction input at its summing node, with the input and wiring
va3      a3sum   0        {vref}
rload    out     a3sum    250k
cload    out     0        2p

.include mdac_loop.inc
.end
