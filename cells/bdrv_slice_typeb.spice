* ======================================================================
* bdrv_slice_typeb.spice  Differential driver slice, type B ballast
* ======================================================================

.subckt bdrv_slice_typeb D PADP PADN VBIAS IOVDD IOVSS VDD VSS

* ======================================================================
* Level-up stage
* ======================================================================

* The body of XLI_N is IOVSS, because every substrate tie of the layout
* is IOVSS. Each latch output drives only a small buffer, so the weak
* latch PMOS never charges the long runs to the pre-driver. The latch
* PMOS stays at a tenth of the NMOS width, so the latch still flips at
* sf and fs with VDD 1.08 V and IOVDD 3.6 V.
XLI_P   DB      D      VDD    VDD    sg13_lv_pmos w=4.75u l=0.13u ng=2  m=1
XLI_N   DB      D      VSS    IOVSS  sg13_lv_nmos w=2.75u l=0.13u ng=2  m=1
XLN_P   LSB     D      IOVSS  IOVSS  sg13_hv_nmos w=12u   l=0.45u ng=4  m=1
XLN_N   LS      DB     IOVSS  IOVSS  sg13_hv_nmos w=12u   l=0.45u ng=4  m=1
XLP_P   LSB     LS     IOVDD  IOVDD  sg13_hv_pmos w=1.2u  l=0.45u ng=1  m=1
XLP_N   LS      LSB    IOVDD  IOVDD  sg13_hv_pmos w=1.2u  l=0.45u ng=1  m=1

* VDD-present stage. With VDD off the thin inverter and both pull-downs
* are dead, so XLH_N holds LS low and the latch in the D-low state.
* XLV_P also has its gate on VDD, which cuts its current with VDD up to
* about 1.3 uA at tt and 2.3 uA at ff.
XLV_N   VDDOFF  VDD    IOVSS  IOVSS  sg13_hv_nmos w=1u    l=0.45u ng=1  m=1
XLV_P   VDDOFF  VDD    IOVDD  IOVDD  sg13_hv_pmos w=0.3u  l=7.5u  ng=1  m=1
XLH_N   LS      VDDOFF IOVSS  IOVSS  sg13_hv_nmos w=1u    l=0.45u ng=1  m=1

* Buffers: LSB_BUF feeds the PADP half, LS_BUF the PADN half. Both are
* skewed towards the edges that follow D falling (XLB_P_P, XLB_N_N),
* because that edge reaches the latch one inverter (XLI) later. Their
* PMOS are weak, so a buffer output rises late, after the fast falling
* latch node, and falls early, on the slow rising one. The pull-down of
* one half then starts with the pull-up of the other, the pads' common
* mode holds through an edge, and the cascode gates return to VBIAS the
* charge they take from it.
XLB_P_P LSB_BUF LS     IOVDD  IOVDD  sg13_hv_pmos w=1.75u l=0.45u ng=1  m=1
XLB_P_N LSB_BUF LS     IOVSS  IOVSS  sg13_hv_nmos w=2.15u l=0.45u ng=1  m=1
XLB_N_P LS_BUF  LSB    IOVDD  IOVDD  sg13_hv_pmos w=1.3u  l=0.45u ng=1  m=1
XLB_N_N LS_BUF  LSB    IOVSS  IOVSS  sg13_hv_nmos w=3u    l=0.45u ng=1  m=1

* ======================================================================
* PADP half
* ======================================================================

* Chain A turns MP off through a strong pull-up of its gate, chain B
* turns MNS off through a strong pull-down, so the output stage does not
* conduct through while it switches.

* MP gate chain
XP_A1P  P_A1   LSB_BUF IOVDD  IOVDD  sg13_hv_pmos w=2.5u  l=0.45u ng=1  m=1
XP_A1N  P_A1   LSB_BUF IOVSS  IOVSS  sg13_hv_nmos w=3u    l=0.45u ng=1  m=1
XP_A2P  P_GP   P_A1   IOVDD  IOVDD  sg13_hv_pmos w=18u   l=0.45u ng=5  m=1
XP_A2N  P_GP   P_A1   IOVSS  IOVSS  sg13_hv_nmos w=8u    l=0.45u ng=5  m=1

* MNS gate chain
XP_B1P  P_B1   LSB_BUF IOVDD  IOVDD  sg13_hv_pmos w=4u    l=0.45u ng=2  m=1
XP_B1N  P_B1   LSB_BUF IOVSS  IOVSS  sg13_hv_nmos w=1.5u  l=0.45u ng=2  m=1
XP_B2P  P_GN   P_B1   IOVDD  IOVDD  sg13_hv_pmos w=7.95u l=0.45u ng=3  m=1
XP_B2N  P_GN   P_B1   IOVSS  IOVSS  sg13_hv_nmos w=12u   l=0.45u ng=3  m=1

* Output stage. MP's drain is strapped to the MNC drain diffusion and
* reaches the pad only through the MNC ballast, which the extraction
* keeps as one net with the pad.
XP_MP   PADP   P_GP   IOVDD  IOVDD  sg13_hv_pmos w=100u  l=0.6u  ng=10 m=1
XP_MNC  PADP   VBIAS  P_MID  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1
XP_MNS  P_MID  P_GN   IOVSS  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1

* VBIAS decoupling to IOVSS, under the inner IOVSS strap and beside
* the pre-driver NMOS
XP_MCD  IOVSS  VBIAS  IOVSS  IOVSS  sg13_hv_nmos w=70u   l=4.74u ng=7  m=1
XP_MCS  IOVSS  VBIAS  IOVSS  IOVSS  sg13_hv_nmos w=16.92u l=4.05u ng=3  m=1

* P+ island in MP's well, the diode DP1 of the type B scheme
XP_DP1  PADP   IOVDD  dpantenna w=8u l=0.78u

* ======================================================================
* PADN half
* ======================================================================

* MP gate chain
XN_A1P  N_A1   LS_BUF IOVDD  IOVDD  sg13_hv_pmos w=2.5u  l=0.45u ng=1  m=1
XN_A1N  N_A1   LS_BUF IOVSS  IOVSS  sg13_hv_nmos w=3u    l=0.45u ng=1  m=1
XN_A2P  N_GP   N_A1   IOVDD  IOVDD  sg13_hv_pmos w=18u   l=0.45u ng=5  m=1
XN_A2N  N_GP   N_A1   IOVSS  IOVSS  sg13_hv_nmos w=8u    l=0.45u ng=5  m=1

* MNS gate chain
XN_B1P  N_B1   LS_BUF IOVDD  IOVDD  sg13_hv_pmos w=4u    l=0.45u ng=2  m=1
XN_B1N  N_B1   LS_BUF IOVSS  IOVSS  sg13_hv_nmos w=1.5u  l=0.45u ng=2  m=1
XN_B2P  N_GN   N_B1   IOVDD  IOVDD  sg13_hv_pmos w=7.95u l=0.45u ng=3  m=1
XN_B2N  N_GN   N_B1   IOVSS  IOVSS  sg13_hv_nmos w=12u   l=0.45u ng=3  m=1

* Output stage
XN_MP   PADN   N_GP   IOVDD  IOVDD  sg13_hv_pmos w=100u  l=0.6u  ng=10 m=1
XN_MNC  PADN   VBIAS  N_MID  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1
XN_MNS  N_MID  N_GN   IOVSS  IOVSS  sg13_hv_nmos w=60u   l=0.6u  ng=6  m=1

* VBIAS decoupling to IOVSS, under the inner IOVSS strap and beside
* the pre-driver NMOS
XN_MCD  IOVSS  VBIAS  IOVSS  IOVSS  sg13_hv_nmos w=70u   l=4.74u ng=7  m=1
XN_MCS  IOVSS  VBIAS  IOVSS  IOVSS  sg13_hv_nmos w=16.92u l=4.05u ng=3  m=1

* P+ island in MP's well, the diode DP1 of the type B scheme
XN_DP1  PADN   IOVDD  dpantenna w=8u l=0.78u

.ends bdrv_slice_typeb
