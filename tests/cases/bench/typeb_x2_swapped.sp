* ======================================================================
* typeb_x2_swapped.sp Row stand-in with PADP and PADN swapped
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
BDIFF  DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
BI     IOVDD  IOVSS  I = 2e-3 + 4e-3*v(D, VSS)/v(VDD, VSS)

* Swapped pads
RP     SRCP   PADN   1
RN     SRCN   PADP   1
.ends
