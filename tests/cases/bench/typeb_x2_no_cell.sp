* ======================================================================
* typeb_x2_no_cell.sp Netlist holding only bdrv_slice_typeb
* ======================================================================

.subckt bdrv_slice_typeb D PADP PADN VBIAS IOVDD IOVSS VDD VSS
BDIFF  DIFF   0      V = -1.0 + 2.0*v(D, VSS)/v(VDD, VSS)
BP     SRCP   IOVSS  V = 0.5*v(IOVDD, IOVSS) + 0.5*v(DIFF)
BN     SRCN   IOVSS  V = 0.5*v(IOVDD, IOVSS) - 0.5*v(DIFF)
RP     SRCP   PADP   1
RN     SRCN   PADN   1
BI     IOVDD  IOVSS  I = 3e-3 + 2e-3*v(D, VSS)/v(VDD, VSS)
.ends
