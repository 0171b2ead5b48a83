tx_island: swing, delay and current of bdrv_slice_island
* ======================================================================
* tx_island.sp           Transmit bench of the islanded slice
* ======================================================================

* ======================================================================
* Supplies and input
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
VIOVDD  IOVDD  0      {iovdd}
VIOVSS  IOVSS  0      0

* VBIAS is held at IOVDD by a source until the bias cell exists.
VVBIAS  VBIAS  IOVDD  0

* D is high and low for 20 ns each, for the swing and delay, and then
* toggles every 10 ns for the 1010 burst.
VD      D      0      pwl(
+       0       0       2n      0       2.1n    {vdd}   22n     {vdd}   22.1n   0
+       42n     0       42.1n   {vdd}   52n     {vdd}   52.1n   0
+       62n     0       62.1n   {vdd}   72n     {vdd}   72.1n   0
+       82n     0       82.1n   {vdd}   92n     {vdd}   92.1n   0
+       102n    0       102.1n  {vdd}   112n    {vdd}   112.1n  0)

* ======================================================================
* Device under test
* ======================================================================

XDUT    D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_island

* ======================================================================
* Standard load
* ======================================================================

* Ideal 50 ohm arms stand in for the termination cell, which does not
* exist yet.
RTERMP  PADP   CT     50
RTERMN  PADN   CT     50
CCT     CT     IOVSS  10p
CPADP   PADP   IOVSS  2p
CPADN   PADN   IOVSS  2p

* ======================================================================
* Transient
* ======================================================================

* The step is bounded at 50 ps, which keeps the run four times shorter
* than the 10 ps of tstep alone; the delay moves by at most 4.3 ps (ff)
* and the current by less than its fifth digit.
.tran 10p 122n 0 50p

* ======================================================================
* Swing and delay
* ======================================================================

* Each level is read at the end of its 20 ns half period. Both keep their
* sign, so a slice stuck at one level or with its pads swapped reads
* negative.
.meas tran swing_high find par('v(PADP)-v(PADN)') at=21.9n
.meas tran swing_low  find par('v(PADP)-v(PADN)') at=41.9n
.meas tran swing_v    param='min(swing_high, -swing_low)'

* D at half VDD to the zero crossing of PADP - PADN, for both edges. The
* output must first cross upwards, so a slice with its pads swapped
* reads the time to the next edge of D.
.meas tran d_rise     when v(D)='vdd/2' rise=1
.meas tran d_fall     when v(D)='vdd/2' fall=1
.meas tran out_rise   when par('v(PADP)-v(PADN)')=0 rise=1
.meas tran out_fall   when par('v(PADP)-v(PADN)')=0 fall=1
.meas tran delay_ns   param='max(out_rise - d_rise, out_fall - d_fall)*1e9'

* ======================================================================
* Current
* ======================================================================

* The burst starts from the settled low level and every bit settles
* within its 10 ns, so its first 8 bits are already the steady pattern.
* VIOVDD also feeds VBIAS, so the cascode gates are counted as well.
.meas tran iovdd_avg  avg i(VIOVDD) from=42n to=122n
.meas tran current_ma param='-iovdd_avg*1e3'

.end
