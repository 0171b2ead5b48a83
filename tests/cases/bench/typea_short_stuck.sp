* ======================================================================
* typea_short_stuck.sp   Slice stand-in stuck, for the held pads
* ======================================================================

.subckt bdrv_slice_typea D PADP PADN VBIAS IOVDD IOVSS VDD VSS
.param up_p=5.5m down_n=6.5m

* D is not read: PADP is pulled to IOVDD and PADN to IOVSS, each
* through a conductance, whatever its level
BUPP   IOVDD  PADP   I = {up_p}*v(IOVDD, PADP)
BDOWNN PADN   IOVSS  I = {down_n}*v(PADN, IOVSS)
BI     IOVDD  IOVSS  I = 2e-3

* Core current into IOVSS, which the IOVDD meter does not see
BCORE  VDD    IOVSS  I = 1e-3
.ends
