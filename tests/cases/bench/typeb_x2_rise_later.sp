* ======================================================================
* typeb_x2_rise_later.sp Row stand-in, output rises after 1.1 ns
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS

* Two copies of D on matched ideal lines, delayed by 0.8 ns and 1.1 ns
TFAST  D      VSS    FAST   VSS    Z0=50 TD=0.8n
RFAST  FAST   VSS    50
TSLOW  D      VSS    SLOW   VSS    Z0=50 TD=1.1n
RSLOW  SLOW   VSS    50

* The output follows the min of both copies linearly, so no step
* reaches the solver
BDIFF  DIFF   0      V = -1 + 2*min(v(FAST, VSS), v(SLOW, VSS))/v(VDD, VSS)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 5e-3 - 2e-3*v(D, VSS)/v(VDD, VSS)
.ends
