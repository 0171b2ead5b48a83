* ======================================================================
* typeb_x2_rate_past.sp Row stand-in, 600 Mb/s just past the rate
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
BDIFF  DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)

* The level lags D by 0.75 ns (1k and 0.75p), so the swing of a
* burst falls with its rate
RLAG   DIFF   LAG    1k
CLAG   LAG    0      0.75p
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(LAG)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(LAG)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 3e-3
.ends
