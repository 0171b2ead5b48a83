* ======================================================================
* typeb_x2_low_larger.sp Row stand-in, larger level and current at D low
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
.param high=0.8 low=-1.0 ihigh=3e-3 ilow=9e-3

* Level and IOVDD current follow D linearly, so no step reaches the
* solver
BDIFF  DIFF   0      V = {low} + ({high} - {low})*v(D, VSS)/v(VDD, VSS)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = {ilow} + ({ihigh} - {ilow})*v(D, VSS)/v(VDD, VSS)
.ends
