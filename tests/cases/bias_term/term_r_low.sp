* ======================================================================
* term_r_low.sp         Termination stand-in of 84 ohm
* ======================================================================

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RARMP   PADP   CT     42
RARMN   PADN   CT     42
.ends
