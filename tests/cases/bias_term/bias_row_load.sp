* ======================================================================
* bias_row_load.sp      Slice stand-ins coupled to VBIAS from the pads
* ======================================================================

.subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN
RFEED   IOVDD  VBIAS  50k
RLOAD   VBIAS  IOVSS  10meg
CDEC    VBIAS  IOVSS  10p
RBLEED  IOVDD  IOVSS  100k
.ends

* Each pad leaves through 10 ohm, so 8 slices on one termination step
* half the pads' difference by 0.976 V at every edge of D, and 8 slices
* on loads of their own by 0.833 V.
.subckt bdrv_slice_typeb D PADP PADN VBIAS IOVDD IOVSS VDD VSS
BDIFF   DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)
BP      SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN      SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP      SRCP   PADP   10
RN      SRCN   PADN   10

* 2 mA from IOVDD, outside the meter of the bias cell
RSUPPLY IOVDD  IOVSS  1.65k

* VBIAS couples through 0.05 pF to half the pads' difference, which
* holds still while IOVDD ramps
BKICK   KICK   IOVSS  V = 0.5*v(PADP, PADN)
CKICK   KICK   VBIAS  0.05p
.ends

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RP      PADP   CT     50
RN      CT     PADN   50
.ends
