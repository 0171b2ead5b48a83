* ======================================================================
* bias_no_term.sp       Bias and slice stand-ins, no termination
* ======================================================================

.subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN
RFEED   IOVDD  VBIAS  50k
RLOAD   VBIAS  IOVSS  10meg
CDEC    VBIAS  IOVSS  10p
RBLEED  IOVDD  IOVSS  100k
.ends

.subckt bdrv_slice_typeb D PADP PADN VBIAS IOVDD IOVSS VDD VSS
BDIFF   DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)
BP      SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN      SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP      SRCP   PADP   1
RN      SRCN   PADN   1

* 2 mA from IOVDD, outside the meter of the bias cell
RSUPPLY IOVDD  IOVSS  1.65k

* VBIAS couples through 0.05 pF to a node that steps 1 V with D
BKICK   KICK   IOVSS  V = v(D, VSS)/v(VDD, VSS)
CKICK   KICK   VBIAS  0.05p
.ends
