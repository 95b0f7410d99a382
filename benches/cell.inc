* =============================================================================
* cell.inc: whole-cell model with its electrode
* =============================================================================

* admittance scales every element of the cell alike
.subckt cell pip bath electrode=5p admittance=1 rs=4meg
celectrode pip  bath {electrode * admittance}
rseal      pip  bath {100meg / admittance}
rseries    pip  vm   {rs / admittance}
cmembrane  vm   bath {40p * admittance}
rmembrane  vm   bath {100meg / admittance}
.ends cell
