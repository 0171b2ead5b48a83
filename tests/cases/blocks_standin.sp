* ======================================================================
* blocks_standin.sp      Ideal bias cell and termination for bench tests
* ======================================================================

* VBIAS held at IOVDD
.subckt bdrv_bias VBIAS IOVDD IOVSS VDD VSS PADP PADN
VHOLD  VBIAS  IOVDD  0
.ends

* Two ideal 50 ohm arms
.subckt bdrv_term PADP PADN CT IOVDD IOVSS VBIAS VDD VSS
RARMP  PADP   CT     50
RARMN  PADN   CT     50
.ends
