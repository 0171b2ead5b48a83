* ======================================================================
* bdrv_slice_island.spice Differential driver slice, islanded MNC
* ======================================================================

.subckt bdrv_slice_island D PADP PADN VBIAS IOVDD IOVSS VDD VSS

* ======================================================================
* Level-up stage
* ======================================================================

* The body of XLI_N is IOVSS, because every substrate tie of the layout
* is IOVSS. The latch is wider than the kit's sg13g2_LevelUp to speed up
* its rising edge into the pre-driver load.
XLI_P   DB     D      VDD    VDD    sg13_lv_pmos w=4.75u l=0.13u ng=2  m=1
XLI_N   DB     D      VSS    IOVSS  sg13_lv_nmos w=2.75u l=0.13u ng=2  m=1
XLN_P   LSB    D      IOVSS  IOVSS  sg13_hv_nmos w=3u    l=0.45u ng=1  m=1
XLN_N   LS     DB     IOVSS  IOVSS  sg13_hv_nmos w=3u    l=0.45u ng=1  m=1
XLP_P   LSB    LS     IOVDD  IOVDD  sg13_hv_pmos w=0.45u l=0.45u ng=1  m=1
XLP_N   LS     LSB    IOVDD  IOVDD  sg13_hv_pmos w=0.45u l=0.45u ng=1  m=1

* ======================================================================
* PADP half
* ======================================================================

* The gate chains are skewed so that each output device turns off before
* its opposite turns on. Chain A pulls the MP gate up hard, chain B pulls
* the MNS gate down hard.

* MP gate chain
XP_A1P  P_A1   LSB    IOVDD  IOVDD  sg13_hv_pmos w=0.5u  l=0.45u ng=1  m=1
XP_A1N  P_A1   LSB    IOVSS  IOVSS  sg13_hv_nmos w=1u    l=0.45u ng=1  m=1
XP_A2P  P_GP   P_A1   IOVDD  IOVDD  sg13_hv_pmos w=12u   l=0.45u ng=3  m=1
XP_A2N  P_GP   P_A1   IOVSS  IOVSS  sg13_hv_nmos w=3.9u  l=0.45u ng=3  m=1

* MNS gate chain
XP_B1P  P_B1   LSB    IOVDD  IOVDD  sg13_hv_pmos w=1u    l=0.45u ng=1  m=1
XP_B1N  P_B1   LSB    IOVSS  IOVSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1  m=1
XP_B2P  P_GN   P_B1   IOVDD  IOVDD  sg13_hv_pmos w=4u    l=0.45u ng=2  m=1
XP_B2N  P_GN   P_B1   IOVSS  IOVSS  sg13_hv_nmos w=8u    l=0.45u ng=2  m=1

* Output stage
* The MNC drain ballast is unsalicided diffusion, which the extraction
* joins to the drain, so it is not a device here.
XP_MP   PADP   P_GP   IOVDD  IOVDD  sg13_hv_pmos w=100u  l=0.6u  ng=10 m=1
XP_MNC  PADP   VBIAS  P_MID  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1
XP_MNS  P_MID  P_GN   IOVSS  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1

* ======================================================================
* PADN half
* ======================================================================

* MP gate chain
XN_A1P  N_A1   LS     IOVDD  IOVDD  sg13_hv_pmos w=0.5u  l=0.45u ng=1  m=1
XN_A1N  N_A1   LS     IOVSS  IOVSS  sg13_hv_nmos w=1u    l=0.45u ng=1  m=1
XN_A2P  N_GP   N_A1   IOVDD  IOVDD  sg13_hv_pmos w=12u   l=0.45u ng=3  m=1
XN_A2N  N_GP   N_A1   IOVSS  IOVSS  sg13_hv_nmos w=3.9u  l=0.45u ng=3  m=1

* MNS gate chain
XN_B1P  N_B1   LS     IOVDD  IOVDD  sg13_hv_pmos w=1u    l=0.45u ng=1  m=1
XN_B1N  N_B1   LS     IOVSS  IOVSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1  m=1
XN_B2P  N_GN   N_B1   IOVDD  IOVDD  sg13_hv_pmos w=4u    l=0.45u ng=2  m=1
XN_B2N  N_GN   N_B1   IOVSS  IOVSS  sg13_hv_nmos w=8u    l=0.45u ng=2  m=1

* Output stage
XN_MP   PADN   N_GP   IOVDD  IOVDD  sg13_hv_pmos w=100u  l=0.6u  ng=10 m=1
XN_MNC  PADN   VBIAS  N_MID  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1
XN_MNS  N_MID  N_GN   IOVSS  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1

.ends bdrv_slice_island
