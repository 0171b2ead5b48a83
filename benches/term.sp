term: resistance and bandwidth of bdrv_term
* ======================================================================
* term.sp                Bench of the termination cell
* ======================================================================

* ======================================================================
* Supplies
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
VIOVDD  IOVDD  0      {iovdd}
VIOVSS  IOVSS  0      0
VVBIAS  VBIAS  IOVDD  0

* ======================================================================
* Device under test and the rest of the standard load
* ======================================================================

XDUT    PADP PADN CT IOVDD IOVSS VBIAS VDD VSS bdrv_term
CCT     CT     IOVSS  10p
CPADP   PADP   IOVSS  2p
CPADN   PADN   IOVSS  2p

* ======================================================================
* Differential drive
* ======================================================================

* The pads are driven by an ideal current, so the bandwidth is the
* load's own. A driver of finite output resistance would only widen it.
IDIFF   PADN   PADP   dc 0 ac 1

* Nothing else holds the common mode at DC, so CT is tied to half of
* IOVDD through 1 Mohm, which its 10 pF shunts at every frequency swept.
RCM     CT     CM     1meg
VCM     CM     IOVSS  {iovdd/2}

* ======================================================================
* Analyses and figures
* ======================================================================

* ngspice loads the devices on a second thread unless told otherwise,
* whatever OMP_NUM_THREADS says.
.options num_threads=1

* The -3 dB level is set by the low-frequency impedance, which a .meas
* line cannot take as its level, so the figures are measured in this
* block.
.control

* Resistance, from 1 mA each way, so an offset drops out
dc IDIFF -1m 1m 1m
let difference = v(PADP) - v(PADN)
let r_ohm = (difference[2] - difference[0])/2e-3
print r_ohm

* Bandwidth, from 1 MHz up
ac dec 100 1meg 100g
let impedance = mag(v(PADP) - v(PADN))
meas ac z_low find impedance at=1meg
let level = z_low/sqrt(2)
meas ac bw when impedance=$&level fall=1
let bw_ghz = bw/1e9
print bw_ghz
.endc

.end
