* ======================================================================
* term_no_cell.sp       Netlist holding the bias stand-in only
* ======================================================================

.subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN
RFEED   IOVDD  VBIAS  50k
CDEC    VBIAS  IOVSS  10p
.ends
