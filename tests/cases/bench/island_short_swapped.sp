* ======================================================================
* island_short_swapped.sp Slice stand-in, pads swapped, for the held pads
* ======================================================================

.subckt bdrv_slice_island D PADP PADN VBIAS IOVDD IOVSS VDD VSS
.param up_p=5.5m down_p=4.5m up_n=3.5m down_n=6.5m

* Each pad is pulled to IOVDD or IOVSS through a conductance that D
* turns on, with the pull-ups and pull-downs of PADP and PADN swapped
BHIGH  HIGH   0      V = v(D, VSS)/v(VDD, VSS)
BUPP   IOVDD  PADN   I = {up_p}*v(HIGH)*v(IOVDD, PADN)
BDOWNP PADN   IOVSS  I = {down_p}*(1 - v(HIGH))*v(PADN, IOVSS)
BUPN   IOVDD  PADP   I = {up_n}*(1 - v(HIGH))*v(IOVDD, PADP)
BDOWNN PADP   IOVSS  I = {down_n}*v(HIGH)*v(PADP, IOVSS)
BI     IOVDD  IOVSS  I = 2e-3

* Core current into IOVSS, which the IOVDD meter does not see
BCORE  VDD    IOVSS  I = 1e-3
.ends
