* ======================================================================
* bias_no_slice.sp      Netlist holding the bias stand-in only
* ======================================================================

.subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN
RFEED   IOVDD  VBIAS  50k
RLOAD   VBIAS  IOVSS  10meg
CDEC    VBIAS  IOVSS  10p
RBLEED  IOVDD  IOVSS  100k
.ends

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RP      PADP   CT     50
RN      CT     PADN   50
.ends
