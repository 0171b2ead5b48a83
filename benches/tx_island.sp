tx_island: swing and delay of bdrv_slice_island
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

VD      D      0      pulse(0 {vdd} 2n 100p 100p 19.9n 80n)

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
* Swing and delay
* ======================================================================

.tran 10p 42n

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

.end
