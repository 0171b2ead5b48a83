* ======================================================================
* typeb_x2_edge_charge.sp Row stand-in drawing charge at every edge of D
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
BDIFF  DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1

* 20 pF charged from IOVDD through every swing of D, on top of 2 mA
BI     IOVDD  IOVSS  I = 2e-3 + 20p*abs(ddt(v(D, VSS)))
.ends
