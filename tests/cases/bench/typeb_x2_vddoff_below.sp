* ======================================================================
* typeb_x2_vddoff_below.sp Row stand-in, VDD-off level just below its row
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
.param high=1.0 low=-1.0 shift_high=0 shift_low=0 off=-4.0902

* With VDD off the sources sit 4.0902 V apart, so the pads settle
* 4.01 V apart, PADN the higher.
BHIGH  HIGH   0      V = v(D, VSS)/v(VDD, VSS)
BDIFF  DIFF   0      V = v(VDD, VSS) > 0.6 ? {low} + ({high} - {low})*v(HIGH) : {off}
BSHIFT SHIFT  0      V = {shift_low} + ({shift_high} - {shift_low})*v(HIGH)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + v(SHIFT) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) + v(SHIFT) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 3e-3
.ends
