* ======================================================================
* term_r_high.sp        Termination stand-in of 116 ohm
* ======================================================================

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RARMP   PADP   CT     58
RARMN   PADN   CT     58
.ends
