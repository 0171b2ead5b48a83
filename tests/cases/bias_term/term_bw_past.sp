* ======================================================================
* term_bw_past.sp       Termination stand-in with 0.6 pF across the pads
* ======================================================================

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RARMP   PADP   CT     50
RARMN   PADN   CT     50
CPADS   PADP   PADN   0.6p
.ends
