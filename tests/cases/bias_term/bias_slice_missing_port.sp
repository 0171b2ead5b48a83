* ======================================================================
* bias_slice_missing_port.sp Slice stand-in without its VBIAS port
* ======================================================================

.subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN
RFEED   IOVDD  VBIAS  50k
RLOAD   VBIAS  IOVSS  10meg
CDEC    VBIAS  IOVSS  10p
RBLEED  IOVDD  IOVSS  100k
.ends

.subckt bdrv_slice_typeb D PADP PADN IOVDD IOVSS VDD VSS
BDIFF   DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)
BP      SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN      SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP      SRCP   PADP   1
RN      SRCN   PADN   1

* 2 mA from IOVDD, outside the meter of the bias cell
RSUPPLY IOVDD  IOVSS  1.65k
.ends

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RP      PADP   CT     50
RN      CT     PADN   50
.ends
