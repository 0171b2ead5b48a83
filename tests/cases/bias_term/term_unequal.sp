* ======================================================================
* term_unequal.sp       Termination stand-in with arms of 70 and 30 ohm
* ======================================================================

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RARMP   PADP   CT     70
RARMN   PADN   CT     30
.ends
