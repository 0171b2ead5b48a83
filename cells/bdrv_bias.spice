* ======================================================================
* bdrv_bias.spice        Bias cell, VBIAS filtered from IOVDD
* ======================================================================

.subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN

* VBIAS follows IOVDD through the resistor; it draws only gate leakage,
* so it settles at IOVDD.
XR1     IOVDD  VBIAS  IOVSS  rppd         w=0.5u l=30u

* Thick-oxide MOS capacitors from VBIAS to IOVSS, two rows of seven
* fingers in each half, about 6 pF
XC_LOW  IOVSS  VBIAS  IOVSS  IOVSS  sg13_hv_nmos w=168u l=4u ng=14 m=1
XC_UP   IOVSS  VBIAS  IOVSS  IOVSS  sg13_hv_nmos w=168u l=4u ng=14 m=1

.ends bdrv_bias
