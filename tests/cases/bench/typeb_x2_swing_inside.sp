* ======================================================================
* typeb_x2_swing_inside.sp Row stand-in, swing just inside its row
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
.param high=1.02102 low=-1.02102 off=-1.0

* The sources sit 1.02102 V apart, so the pads settle 1.001 V apart in
* both states.
BHIGH  HIGH   0      V = v(D, VSS)/v(VDD, VSS)
BDIFF  DIFF   0      V = v(VDD, VSS) > 0.6 ? {low} + ({high} - {low})*v(HIGH) : {off}
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 3e-3
.ends
