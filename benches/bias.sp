bias: drop, current, start-up and ripple of bdrv_bias under 8 typeb slices
* ======================================================================
* bias.sp                Bench of the bias cell under a row of slices
* ======================================================================

* ======================================================================
* Supplies and input
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
VIOVDD  IOVDD  0      pwl(0 0 1u {iovdd})
VIOVSS  IOVSS  0      0

* D stays low for 10 us, twice the start-up limit, so that VBIAS has
* settled before it runs 1010 at 400 Mb/s for 12 bits.
VD      D      0      pulse(0 {vdd} 10u 0.1n 0.1n 2.4n 5n)

* ======================================================================
* Device under test, with its own IOVDD meter
* ======================================================================

* The pad straps of the bias cell only pass through. They join those of
* slice 1, which it abuts in a row.
VIBIAS  IOVDD  IOVDD_BIAS  0
XDUT    VBIAS IOVDD_BIAS IOVSS VDD VSS PADP1 PADN1 bdrv_bias

* ======================================================================
* Slices, each with the standard load
* ======================================================================

* Slice 1
X1      D PADP1 PADN1 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP1     PADP1  CT1    50
RN1     PADN1  CT1    50
CCT1    CT1    IOVSS  10p
CP1     PADP1  IOVSS  2p
CN1     PADN1  IOVSS  2p

* Slice 2
X2      D PADP2 PADN2 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP2     PADP2  CT2    50
RN2     PADN2  CT2    50
CCT2    CT2    IOVSS  10p
CP2     PADP2  IOVSS  2p
CN2     PADN2  IOVSS  2p

* Slice 3
X3      D PADP3 PADN3 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP3     PADP3  CT3    50
RN3     PADN3  CT3    50
CCT3    CT3    IOVSS  10p
CP3     PADP3  IOVSS  2p
CN3     PADN3  IOVSS  2p

* Slice 4
X4      D PADP4 PADN4 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP4     PADP4  CT4    50
RN4     PADN4  CT4    50
CCT4    CT4    IOVSS  10p
CP4     PADP4  IOVSS  2p
CN4     PADN4  IOVSS  2p

* Slice 5
X5      D PADP5 PADN5 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP5     PADP5  CT5    50
RN5     PADN5  CT5    50
CCT5    CT5    IOVSS  10p
CP5     PADP5  IOVSS  2p
CN5     PADN5  IOVSS  2p

* Slice 6
X6      D PADP6 PADN6 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP6     PADP6  CT6    50
RN6     PADN6  CT6    50
CCT6    CT6    IOVSS  10p
CP6     PADP6  IOVSS  2p
CN6     PADN6  IOVSS  2p

* Slice 7
X7      D PADP7 PADN7 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP7     PADP7  CT7    50
RN7     PADN7  CT7    50
CCT7    CT7    IOVSS  10p
CP7     PADP7  IOVSS  2p
CN7     PADN7  IOVSS  2p

* Slice 8
X8      D PADP8 PADN8 VBIAS IOVDD IOVSS VDD VSS bdrv_slice_typeb
RP8     PADP8  CT8    50
RN8     PADN8  CT8    50
CCT8    CT8    IOVSS  10p
CP8     PADP8  IOVSS  2p
CN8     PADN8  IOVSS  2p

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

* The 50 ns step bound paces only the quiet 10 us. Every edge of D is a
* breakpoint, so the burst is stepped as finely as its error needs.
tran 50n 10.03u

* Settled, before the slices switch
meas tran vbias_settled avg v(VBIAS)   from=9u to=9.9u
meas tran iovdd_settled avg v(IOVDD)   from=9u to=9.9u
meas tran bias_settled  avg i(VIBIAS)  from=9u to=9.9u

* Both are given to 1 uV and 1 nA. The bias cell draws only leakage, and
* the solver's residue about zero would otherwise read as a negative
* that the sign-off refuses.
let drop_mv = floor((iovdd_settled - vbias_settled)*1e6 + 0.5)/1e3
let current_ua = floor(bias_settled*1e9 + 0.5)/1e3
print drop_mv
print current_ua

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
