* ======================================================================
* bdrv_row.spice         Row of bias cell, two typeb slices, termination
* ======================================================================

.include cells/bdrv_bias.spice
.include cells/bdrv_slice_typeb.spice
.include cells/bdrv_term.spice

.subckt bdrv_row D PADP PADN CT IOVDD IOVSS VDD VSS

* VBIAS runs inside the row by abutment and has no pin
X_BIAS  VBIAS IOVDD IOVSS VDD VSS PADP PADN                bdrv_bias
X_S1    D PADP PADN VBIAS IOVDD IOVSS VDD VSS              bdrv_slice_typeb
X_S2    D PADP PADN VBIAS IOVDD IOVSS VDD VSS              bdrv_slice_typeb
X_TERM  PADP PADN CT IOVDD IOVSS VBIAS VDD VSS             bdrv_term

.ends bdrv_row
