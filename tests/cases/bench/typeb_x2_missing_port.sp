* ======================================================================
* typeb_x2_missing_port.sp Row stand-in without its PADN port
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP IOVDD IOVSS VDD VSS
BDIFF  DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
RP     SRCP   PADP   1
BI     IOVDD  IOVSS  I = 3e-3 + 2e-3*v(D, VSS)/v(VDD, VSS)
.ends
