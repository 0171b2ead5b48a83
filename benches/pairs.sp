pairs: settled swing of bdrv_row_pairs between its two terminations
* ======================================================================
* pairs.sp               DC bench of the abutment test row
* ======================================================================

* ======================================================================
* Supplies and input
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
VIOVDD  IOVDD  0      {iovdd}
VIOVSS  IOVSS  0      0

* D is swept from low to high, so the row is read at both levels.
VD      D      0      0

* ======================================================================
* Row and load
* ======================================================================

* The row holds its own bdrv_term at both ends, so the standard load adds
* only the centre tap and pad capacitors.
XPAIRS  D PADP PADN CT_LEFT CT_RIGHT IOVDD IOVSS VDD VSS bdrv_row_pairs
CCTL    CT_LEFT   IOVSS  10p
CCTR    CT_RIGHT  IOVSS  10p
CPADP   PADP      IOVSS  2p
CPADN   PADN      IOVSS  2p

* ======================================================================
* Swing
* ======================================================================

* KLU solves the extracted bdrv_row_pairs at tt in 17 s against about 12
* minutes for the default solver, with the same swing to every printed
* digit.
.options klu

.dc VD 0 {vdd} {vdd}

* Both polarities keep their sign, so a row stuck at one level or with
* its pads swapped reads negative.
.meas dc swing_high find par('v(PADP)-v(PADN)') at={vdd}
.meas dc swing_low  find par('v(PADP)-v(PADN)') at=0
.meas dc swing_v    param='min(swing_high, -swing_low)'

.end
