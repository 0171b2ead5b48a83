* ======================================================================
* bdrv_term.spice        Termination, 100 ohm with centre tap
* ======================================================================

.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS

* Two 50 ohm rppd arms, each 49 um wide for the row's 42.35 mA
XR_P    PADP   CT     IOVSS  rppd  w=49u l=8.57u
XR_N    CT     PADN   IOVSS  rppd  w=49u l=8.57u

.ends bdrv_term
