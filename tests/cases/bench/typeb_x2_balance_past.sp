* ======================================================================
* typeb_x2_balance_past.sp Row stand-in, halves just past both step rows
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
.param high=1.09599 low=-1.14801 shift_high=-0.05 shift_low=0.001 off=-0.4998

* The sources sit 102/100 of the pad levels apart, so through the 1 ohm
* resistors and the 100 ohm load the pads settle at 2.13725 V and
* 1.06275 V for D high and 1.08825 V and 2.21375 V for D low (IOVDD
* 3.3 V). With VDD off the pads settle 0.49 V apart, PADN the higher.
BHIGH  HIGH   0      V = v(D, VSS)/v(VDD, VSS)
BDIFF  DIFF   0      V = v(VDD, VSS) > 0.6 ? {low} + ({high} - {low})*v(HIGH) : {off}
BSHIFT SHIFT  0      V = {shift_low} + ({shift_high} - {shift_low})*v(HIGH)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + v(SHIFT) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) + v(SHIFT) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 3e-3
.ends
