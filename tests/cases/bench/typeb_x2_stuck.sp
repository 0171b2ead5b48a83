* ======================================================================
* typeb_x2_stuck.sp Row stand-in stuck at one level
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 4e-3
.ends
