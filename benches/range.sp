range: least swing and largest static current of the range variants
* ======================================================================
* range.sp               DC bench of the slice generator's range variants
* ======================================================================

* ======================================================================
* Supplies and input
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
VIOVDD  IOVDD  0      {iovdd}
VIOVSS  IOVSS  0      0

* VBIAS is held at IOVDD by a source until the bias cell exists.
VVBIAS  VBIAS  IOVDD  0

* D is swept from low to high, so each variant is read at both levels.
VD      D      0      0

* ======================================================================
* Variants, each with its own IOVDD meter and the standard load
* ======================================================================

* bdrv_range_fine_plain
VI1     IOVDD  IOVDD1   0
X1      D PADP1 PADN1 VBIAS IOVDD1 IOVSS VDD VSS bdrv_range_fine_plain
RP1     PADP1    CT1     50
RN1     PADN1    CT1     50
CCT1    CT1      IOVSS  10p
CP1     PADP1    IOVSS  2p
CN1     PADN1    IOVSS  2p

* bdrv_range_fine_island
VI2     IOVDD  IOVDD2   0
X2      D PADP2 PADN2 VBIAS IOVDD2 IOVSS VDD VSS bdrv_range_fine_island
RP2     PADP2    CT2     50
RN2     PADN2    CT2     50
CCT2    CT2      IOVSS  10p
CP2     PADP2    IOVSS  2p
CN2     PADN2    IOVSS  2p

* bdrv_range_wide_island
VI3     IOVDD  IOVDD3   0
X3      D PADP3 PADN3 VBIAS IOVDD3 IOVSS VDD VSS bdrv_range_wide_island
RP3     PADP3    CT3     50
RN3     PADN3    CT3     50
CCT3    CT3      IOVSS  10p
CP3     PADP3    IOVSS  2p
CN3     PADN3    IOVSS  2p

* bdrv_range_wide_plain
VI4     IOVDD  IOVDD4   0
X4      D PADP4 PADN4 VBIAS IOVDD4 IOVSS VDD VSS bdrv_range_wide_plain
RP4     PADP4    CT4     50
RN4     PADN4    CT4     50
CCT4    CT4      IOVSS  10p
CP4     PADP4    IOVSS  2p
CN4     PADN4    IOVSS  2p

* bdrv_range_floor_plain
VI5     IOVDD  IOVDD5   0
X5      D PADP5 PADN5 VBIAS IOVDD5 IOVSS VDD VSS bdrv_range_floor_plain
RP5     PADP5    CT5     50
RN5     PADN5    CT5     50
CCT5    CT5      IOVSS  10p
CP5     PADP5    IOVSS  2p
CN5     PADN5    IOVSS  2p

* bdrv_range_floor_island
VI6     IOVDD  IOVDD6   0
X6      D PADP6 PADN6 VBIAS IOVDD6 IOVSS VDD VSS bdrv_range_floor_island
RP6     PADP6    CT6     50
RN6     PADN6    CT6     50
CCT6    CT6      IOVSS  10p
CP6     PADP6    IOVSS  2p
CN6     PADN6    IOVSS  2p

* bdrv_range_cap_plain
VI7     IOVDD  IOVDD7   0
X7      D PADP7 PADN7 VBIAS IOVDD7 IOVSS VDD VSS bdrv_range_cap_plain
RP7     PADP7    CT7     50
RN7     PADN7    CT7     50
CCT7    CT7      IOVSS  10p
CP7     PADP7    IOVSS  2p
CN7     PADN7    IOVSS  2p

* bdrv_range_cap_island
VI8     IOVDD  IOVDD8   0
X8      D PADP8 PADN8 VBIAS IOVDD8 IOVSS VDD VSS bdrv_range_cap_island
RP8     PADP8    CT8     50
RN8     PADN8    CT8     50
CCT8    CT8      IOVSS  10p
CP8     PADP8    IOVSS  2p
CN8     PADN8    IOVSS  2p

* bdrv_range_offgrid_typea
VI9     IOVDD  IOVDD9   0
X9      D PADP9 PADN9 VBIAS IOVDD9 IOVSS VDD VSS bdrv_range_offgrid_typea
RP9     PADP9    CT9     50
RN9     PADN9    CT9     50
CCT9    CT9      IOVSS  10p
CP9     PADP9    IOVSS  2p
CN9     PADN9    IOVSS  2p

* bdrv_range_offgrid_plain
VI10    IOVDD  IOVDD10  0
X10     D PADP10 PADN10 VBIAS IOVDD10 IOVSS VDD VSS bdrv_range_offgrid_plain
RP10    PADP10   CT10    50
RN10    PADN10   CT10    50
CCT10   CT10     IOVSS  10p
CP10    PADP10   IOVSS  2p
CN10    PADN10   IOVSS  2p

* bdrv_range_long_typeb
VI11    IOVDD  IOVDD11  0
X11     D PADP11 PADN11 VBIAS IOVDD11 IOVSS VDD VSS bdrv_range_long_typeb
RP11    PADP11   CT11    50
RN11    PADN11   CT11    50
CCT11   CT11     IOVSS  10p
CP11    PADP11   IOVSS  2p
CN11    PADN11   IOVSS  2p

* bdrv_range_tall_island
VI12    IOVDD  IOVDD12  0
X12     D PADP12 PADN12 VBIAS IOVDD12 IOVSS VDD VSS bdrv_range_tall_island
RP12    PADP12   CT12    50
RN12    PADN12   CT12    50
CCT12   CT12     IOVSS  10p
CP12    PADP12   IOVSS  2p
CN12    PADN12   IOVSS  2p

* bdrv_range_lean_island
VI13    IOVDD  IOVDD13  0
X13     D PADP13 PADN13 VBIAS IOVDD13 IOVSS VDD VSS bdrv_range_lean_island
RP13    PADP13   CT13    50
RN13    PADN13   CT13    50
CCT13   CT13     IOVSS  10p
CP13    PADP13   IOVSS  2p
CN13    PADN13   IOVSS  2p

* bdrv_range_pair_typea
VI14    IOVDD  IOVDD14  0
X14     D PADP14 PADN14 VBIAS IOVDD14 IOVSS VDD VSS bdrv_range_pair_typea
RP14    PADP14   CT14    50
RN14    PADN14   CT14    50
CCT14   CT14     IOVSS  10p
CP14    PADP14   IOVSS  2p
CN14    PADN14   IOVSS  2p

* bdrv_range_pair_typeb
VI15    IOVDD  IOVDD15  0
X15     D PADP15 PADN15 VBIAS IOVDD15 IOVSS VDD VSS bdrv_range_pair_typeb
RP15    PADP15   CT15    50
RN15    PADN15   CT15    50
CCT15   CT15     IOVSS  10p
CP15    PADP15   IOVSS  2p
CN15    PADN15   IOVSS  2p

* ======================================================================
* Swing and current
* ======================================================================

.dc VD 0 {vdd} {vdd}

* Each variant keeps the sign of both polarities, so a variant stuck at
* one level or with its pads swapped reads negative and sets the least
* swing. Its current is the larger of both levels.
.meas dc high1   find par('v(PADP1)-v(PADN1)') at={vdd}
.meas dc low1    find par('v(PADP1)-v(PADN1)') at=0
.meas dc ihigh1  find i(VI1) at={vdd}
.meas dc ilow1   find i(VI1) at=0
.meas dc high2   find par('v(PADP2)-v(PADN2)') at={vdd}
.meas dc low2    find par('v(PADP2)-v(PADN2)') at=0
.meas dc ihigh2  find i(VI2) at={vdd}
.meas dc ilow2   find i(VI2) at=0
.meas dc high3   find par('v(PADP3)-v(PADN3)') at={vdd}
.meas dc low3    find par('v(PADP3)-v(PADN3)') at=0
.meas dc ihigh3  find i(VI3) at={vdd}
.meas dc ilow3   find i(VI3) at=0
.meas dc high4   find par('v(PADP4)-v(PADN4)') at={vdd}
.meas dc low4    find par('v(PADP4)-v(PADN4)') at=0
.meas dc ihigh4  find i(VI4) at={vdd}
.meas dc ilow4   find i(VI4) at=0
.meas dc high5   find par('v(PADP5)-v(PADN5)') at={vdd}
.meas dc low5    find par('v(PADP5)-v(PADN5)') at=0
.meas dc ihigh5  find i(VI5) at={vdd}
.meas dc ilow5   find i(VI5) at=0
.meas dc high6   find par('v(PADP6)-v(PADN6)') at={vdd}
.meas dc low6    find par('v(PADP6)-v(PADN6)') at=0
.meas dc ihigh6  find i(VI6) at={vdd}
.meas dc ilow6   find i(VI6) at=0
.meas dc high7   find par('v(PADP7)-v(PADN7)') at={vdd}
.meas dc low7    find par('v(PADP7)-v(PADN7)') at=0
.meas dc ihigh7  find i(VI7) at={vdd}
.meas dc ilow7   find i(VI7) at=0
.meas dc high8   find par('v(PADP8)-v(PADN8)') at={vdd}
.meas dc low8    find par('v(PADP8)-v(PADN8)') at=0
.meas dc ihigh8  find i(VI8) at={vdd}
.meas dc ilow8   find i(VI8) at=0
.meas dc high9   find par('v(PADP9)-v(PADN9)') at={vdd}
.meas dc low9    find par('v(PADP9)-v(PADN9)') at=0
.meas dc ihigh9  find i(VI9) at={vdd}
.meas dc ilow9   find i(VI9) at=0
.meas dc high10  find par('v(PADP10)-v(PADN10)') at={vdd}
.meas dc low10   find par('v(PADP10)-v(PADN10)') at=0
.meas dc ihigh10 find i(VI10) at={vdd}
.meas dc ilow10  find i(VI10) at=0
.meas dc high11  find par('v(PADP11)-v(PADN11)') at={vdd}
.meas dc low11   find par('v(PADP11)-v(PADN11)') at=0
.meas dc ihigh11 find i(VI11) at={vdd}
.meas dc ilow11  find i(VI11) at=0
.meas dc high12  find par('v(PADP12)-v(PADN12)') at={vdd}
.meas dc low12   find par('v(PADP12)-v(PADN12)') at=0
.meas dc ihigh12 find i(VI12) at={vdd}
.meas dc ilow12  find i(VI12) at=0
.meas dc high13  find par('v(PADP13)-v(PADN13)') at={vdd}
.meas dc low13   find par('v(PADP13)-v(PADN13)') at=0
.meas dc ihigh13 find i(VI13) at={vdd}
.meas dc ilow13  find i(VI13) at=0
.meas dc high14  find par('v(PADP14)-v(PADN14)') at={vdd}
.meas dc low14   find par('v(PADP14)-v(PADN14)') at=0
.meas dc ihigh14 find i(VI14) at={vdd}
.meas dc ilow14  find i(VI14) at=0
.meas dc high15  find par('v(PADP15)-v(PADN15)') at={vdd}
.meas dc low15   find par('v(PADP15)-v(PADN15)') at=0
.meas dc ihigh15 find i(VI15) at={vdd}
.meas dc ilow15  find i(VI15) at=0

.meas dc least1   param='min(high1, -low1)'
.meas dc most1    param='max(ihigh1, ilow1)'
.meas dc least2   param='min(least1, min(high2, -low2))'
.meas dc most2    param='max(most1, max(ihigh2, ilow2))'
.meas dc least3   param='min(least2, min(high3, -low3))'
.meas dc most3    param='max(most2, max(ihigh3, ilow3))'
.meas dc least4   param='min(least3, min(high4, -low4))'
.meas dc most4    param='max(most3, max(ihigh4, ilow4))'
.meas dc least5   param='min(least4, min(high5, -low5))'
.meas dc most5    param='max(most4, max(ihigh5, ilow5))'
.meas dc least6   param='min(least5, min(high6, -low6))'
.meas dc most6    param='max(most5, max(ihigh6, ilow6))'
.meas dc least7   param='min(least6, min(high7, -low7))'
.meas dc most7    param='max(most6, max(ihigh7, ilow7))'
.meas dc least8   param='min(least7, min(high8, -low8))'
.meas dc most8    param='max(most7, max(ihigh8, ilow8))'
.meas dc least9   param='min(least8, min(high9, -low9))'
.meas dc most9    param='max(most8, max(ihigh9, ilow9))'
.meas dc least10  param='min(least9, min(high10, -low10))'
.meas dc most10   param='max(most9, max(ihigh10, ilow10))'
.meas dc least11  param='min(least10, min(high11, -low11))'
.meas dc most11   param='max(most10, max(ihigh11, ilow11))'
.meas dc least12  param='min(least11, min(high12, -low12))'
.meas dc most12   param='max(most11, max(ihigh12, ilow12))'
.meas dc least13  param='min(least12, min(high13, -low13))'
.meas dc most13   param='max(most12, max(ihigh13, ilow13))'
.meas dc least14  param='min(least13, min(high14, -low14))'
.meas dc most14   param='max(most13, max(ihigh14, ilow14))'
.meas dc least15  param='min(least14, min(high15, -low15))'
.meas dc most15   param='max(most14, max(ihigh15, ilow15))'

.meas dc swing_v    param='least15'
.meas dc current_ma param='most15*1e3'

.end
