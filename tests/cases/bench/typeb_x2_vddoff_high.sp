* ======================================================================
* typeb_x2_vddoff_high.sp Row stand-in settling at D high with VDD off
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
.param high=1.0 low=-1.0 shift_high=0 shift_low=0 off=1.0

* The level follows D while VDD is up, and takes the D-high level with
* VDD off, as a latch without a VDD-present stage does.
BHIGH  HIGH   0      V = v(D, VSS)/v(VDD, VSS)
BDIFF  DIFF   0      V = v(VDD, VSS) > 0.6 ? {low} + ({high} - {low})*v(HIGH) : {off}
BSHIFT SHIFT  0      V = {shift_low} + ({shift_high} - {shift_low})*v(HIGH)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + v(SHIFT) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) + v(SHIFT) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 3e-3
.ends
