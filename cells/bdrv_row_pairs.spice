* ======================================================================
* bdrv_row_pairs.spice   Style test row: every ordered pair of styles
* ======================================================================

.include cells/bdrv_bias.spice
.include cells/bdrv_slice_plain.spice
.include cells/bdrv_slice_island.spice
.include cells/bdrv_slice_typea.spice
.include cells/bdrv_slice_typeb.spice
.include cells/bdrv_term.spice

.subckt bdrv_row_pairs D PADP PADN CT_LEFT CT_RIGHT IOVDD IOVSS VDD VSS

* VBIAS runs inside the row by abutment and has no pin
X_TERM_LEFT   PADP PADN CT_LEFT IOVDD IOVSS VBIAS VDD VSS      bdrv_term
X_BIAS        VBIAS IOVDD IOVSS VDD VSS PADP PADN              bdrv_bias

* slices left to right
X_S1          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_plain
X_S2          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_plain
X_S3          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_island
X_S4          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_plain
X_S5          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typea
X_S6          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_plain
X_S7          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typeb
X_S8          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_island
X_S9          D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_island
X_S10         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typea
X_S11         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_island
X_S12         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typeb
X_S13         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typea
X_S14         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typea
X_S15         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typeb
X_S16         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_typeb
X_S17         D PADP PADN VBIAS IOVDD IOVSS VDD VSS            bdrv_slice_plain

X_TERM_RIGHT  PADP PADN CT_RIGHT IOVDD IOVSS VBIAS VDD VSS     bdrv_term

.ends bdrv_row_pairs
