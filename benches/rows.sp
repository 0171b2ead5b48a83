rows: least swing and largest static current of the x1 rows of plain, island and typea
* ======================================================================
* rows.sp                DC bench of the single-slice rows of every style
* ======================================================================

* ======================================================================
* Supplies and input
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
VIOVDD  IOVDD  0      {iovdd}
VIOVSS  IOVSS  0      0

* D is swept from low to high, so each row is read at both levels.
VD      D      0      0

* ======================================================================
* Rows, each with its own IOVDD meter and the standard load
* ======================================================================

* The termination has no VBIAS of a row to join, so its VBIAS strap is
* held at IOVDD, where each row's bias cell holds VBIAS.

* bdrv_tx_plain_x1
VI1     IOVDD  IOVDD1  0
X1      D PADP1 PADN1 IOVDD1 IOVSS VDD VSS bdrv_tx_plain_x1
XTERM1  PADP1 PADN1 CT1 IOVDD IOVSS IOVDD VDD VSS bdrv_term
CCT1    CT1    IOVSS  10p
CP1     PADP1  IOVSS  2p
CN1     PADN1  IOVSS  2p

* bdrv_tx_island_x1
VI2     IOVDD  IOVDD2  0
X2      D PADP2 PADN2 IOVDD2 IOVSS VDD VSS bdrv_tx_island_x1
XTERM2  PADP2 PADN2 CT2 IOVDD IOVSS IOVDD VDD VSS bdrv_term
CCT2    CT2    IOVSS  10p
CP2     PADP2  IOVSS  2p
CN2     PADN2  IOVSS  2p

* bdrv_tx_typea_x1
VI3     IOVDD  IOVDD3  0
X3      D PADP3 PADN3 IOVDD3 IOVSS VDD VSS bdrv_tx_typea_x1
XTERM3  PADP3 PADN3 CT3 IOVDD IOVSS IOVDD VDD VSS bdrv_term
CCT3    CT3    IOVSS  10p
CP3     PADP3  IOVSS  2p
CN3     PADN3  IOVSS  2p

* ======================================================================
* Swing and current
* ======================================================================

* KLU, as in the pairs bench, where it solved the extracted row about
* 40 times faster than the default solver.
.options klu

.dc VD 0 {vdd} {vdd}

* Each row keeps the sign of both polarities, so a row stuck at one
* level or with its pads swapped reads negative and sets the least
* swing. Its current is the larger of both levels.
.meas dc high1   find par('v(PADP1)-v(PADN1)') at={vdd}
.meas dc low1    find par('v(PADP1)-v(PADN1)') at=0
.meas dc ihigh1  find i(VI1) at={vdd}
.meas dc ilow1   find i(VI1) at=0
.meas dc high2   find par('v(PADP2)-v(PADN2)') at={vdd}
.meas dc low2    find par('v(PADP2)-v(PADN2)') at=0
.meas dc ihigh2  find i(VI2) at={vdd}
.meas dc ilow2   find i(VI2) at=0
.meas dc high3   find par('v(PADP3)-v(PADN3)') at={vdd}
.meas dc low3    find par('v(PADP3)-v(PADN3)') at=0
.meas dc ihigh3  find i(VI3) at={vdd}
.meas dc ilow3   find i(VI3) at=0

.meas dc least1   param='min(high1, -low1)'
.meas dc most1    param='max(ihigh1, ilow1)'
.meas dc least2   param='min(least1, min(high2, -low2))'
.meas dc most2    param='max(most1, max(ihigh2, ilow2))'
.meas dc least3   param='min(least2, min(high3, -low3))'
.meas dc most3    param='max(most2, max(ihigh3, ilow3))'

.meas dc swing_v    param='least3'
.meas dc current_ma param='most3*1e3'

.end
