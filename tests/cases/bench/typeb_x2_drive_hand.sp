* ======================================================================
* typeb_x2_drive_hand.sp Row stand-in, four unequal pull conductances
* ======================================================================

.subckt bdrv_tx_typeb_x2 D PADP PADN IOVDD IOVSS VDD VSS
.param up_p=16.5m down_p=27.5m up_n=18.5m down_n=24.5m

* Each pad is pulled to IOVDD or IOVSS through a conductance that D
* turns on, so each pull reads the inverse of its conductance: 60.61,
* 36.36, 54.05 and 40.82 ohm.
BHIGH  HIGH   0      V = v(D, VSS)/v(VDD, VSS)
BUPP   IOVDD  PADP   I = {up_p}*v(HIGH)*v(IOVDD, PADP)
BDOWNP PADP   IOVSS  I = {down_p}*(1 - v(HIGH))*v(PADP, IOVSS)
BUPN   IOVDD  PADN   I = {up_n}*(1 - v(HIGH))*v(IOVDD, PADN)
BDOWNN PADN   IOVSS  I = {down_n}*v(HIGH)*v(PADN, IOVSS)
BI     IOVDD  IOVSS  I = 2e-3

* Core current into IOVSS, which the IOVDD meter does not see
BCORE  VDD    IOVSS  I = 1e-3
.ends
