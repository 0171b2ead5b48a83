bias: drop, current, start-up and ripple of bdrv_bias under a row of 8 typeb slices on one termination
* ======================================================================
* bias.sp                Bench of the bias cell under a row of slices
* ======================================================================

* ======================================================================
* Supplies and input
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
* The operating point takes the DC level, the transient the ramp.
VIOVDD  IOVDD  0      dc {iovdd} pwl(0 0 1u {iovdd})
VIOVSS  IOVSS  0      0

* D stays low for 10 us, twice the start-up limit, so that VBIAS has
* settled before it runs 1010 at 400 Mb/s for 12 bits.
VD      D      0      pulse(0 {vdd} 10u 0.1n 0.1n 2.4n 5n)

* ======================================================================
* Device under test, with its own IOVDD meter
* ======================================================================

* The pad straps of the bias cell only pass through, and join the
* row's pads.
VIBIAS  IOVDD  IOVDD_BIAS  0
XDUT    VBIAS IOVDD_BIAS IOVSS VDD VSS PADP PADN bdrv_bias

* ======================================================================
* Row of 8 slices on the standard load
* ======================================================================

* Abutment joins the pad straps of every slice, so the 8 slices drive
* one termination in parallel.
X1      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
X2      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
X3      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
X4      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
X5      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
X6      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
X7      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
X8      D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb

* The termination stands at the far end of the line, off the row's
* VBIAS, so its pass-through VBIAS strap is tied to IOVDD.
XTERM   PADP   PADN   CT     IOVDD  IOVSS  IOVDD  VDD    VSS    bdrv_term
CCT     CT     IOVSS  10p
CPADP   PADP   IOVSS  2p
CPADN   PADN   IOVSS  2p

* ======================================================================
* Transient and figures
* ======================================================================

* ngspice loads the devices on a second thread unless told otherwise,
* whatever OMP_NUM_THREADS says. KLU factors the 8 extracted slices
* about three times faster than the default solver.
.options klu num_threads=1

* The 1 percent band is set by the settled VBIAS, which a .meas line
* cannot take as its level, so the figures are measured in this block.
* A .tran line beside it would run the transient a second time.
.control
save v(VBIAS) v(IOVDD) i(VIBIAS)

* Drop and current at the operating point, D low. The bias cell draws
* only leakage, and the transient's residue about zero would read as a
* negative that the sign-off refuses. Both are given to 1 uV and 1 nA.
op
let drop_mv = floor((v(IOVDD) - v(VBIAS))*1e6 + 0.5)/1e3
let current_ua = floor(i(VIBIAS)*1e9 + 0.5)/1e3
print drop_mv
print current_ua

* The 50 ns step bound paces only the quiet 10 us. Every edge of D is a
* breakpoint, so the burst is stepped as finely as its error needs.
tran 50n 10.03u

* Settled, before the slices switch
meas tran vbias_settled avg v(VBIAS) from=9u to=9.9u

* Start-up is counted from the start of the IOVDD ramp, so it includes
* the 1 us ramp, and ends where VBIAS last enters the 1 percent band
* around its settled value.
let outside = abs(v(VBIAS) - vbias_settled) - 0.01*vbias_settled
meas tran vbias_ready when outside=0 cross=last to=9.9u
let startup_us = vbias_ready*1e6
print startup_us

* Ripple, from the fifth bit to the end of the burst
meas tran vbias_high max v(VBIAS) from=10.01u to=10.03u
meas tran vbias_low  min v(VBIAS) from=10.01u to=10.03u
let ripple_mv = (vbias_high - vbias_low)*1e3
print ripple_mv
.endc

.end
