* =============================================================================
* cell.inc: whole-cell model with its electrode
* =============================================================================

.subckt cell pip bath
celectrode pip  bath 5p
rseal      pip  bath 100meg
rseries    pip  vm   4meg
cmembrane  vm   bath 40p
rmembrane  vm   bath 100meg
.ends cell
