* ======================================================================
* typeb_short_last.sp    Slice stand-in, largest short current last
* ======================================================================

.subckt bdrv_slice_typeb D PADP PADN VBIAS IOVDD IOVSS VDD VSS
.param up_p=4.5m down_p=5.5m up_n=6.5m down_n=3.5m

* Each pad is pulled to IOVDD or IOVSS through a conductance that D
* turns on, so a pad held at the other rail draws that conductance
* times IOVDD
BHIGH  HIGH   0      V = v(D, VSS)/v(VDD, VSS)
BUPP   IOVDD  PADP   I = {up_p}*v(HIGH)*v(IOVDD, PADP)
BDOWNP PADP   IOVSS  I = {down_p}*(1 - v(HIGH))*v(PADP, IOVSS)
BUPN   IOVDD  PADN   I = {up_n}*(1 - v(HIGH))*v(IOVDD, PADN)
BDOWNN PADN   IOVSS  I = {down_n}*v(HIGH)*v(PADN, IOVSS)
BI     IOVDD  IOVSS  I = 2e-3

* Core current into IOVSS, which the IOVDD meter does not see
BCORE  VDD    IOVSS  I = 1e-3
.ends
