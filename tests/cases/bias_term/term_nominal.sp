* ======================================================================
* term_nominal.sp       Termination stand-in, two ideal 50 ohm arms
* ======================================================================

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RARMP   PADP   CT     50
RARMN   PADN   CT     50
.ends
