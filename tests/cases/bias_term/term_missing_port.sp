* ======================================================================
* term_missing_port.sp  Termination stand-in without its CT port
* ======================================================================

.subckt bdrv_term PADP PADN IOVDD IOVSS VBIAS VDD VSS
RARMP   PADP   MID    50
RARMN   PADN   MID    50
.ends
