tx_typeb_x2: swing, balance, delay, current, rate, drive resistance and core supply off of bdrv_tx_typeb_x2
* ======================================================================
* tx_typeb_x2.sp         Transmit bench of the row of two type B slices
* ======================================================================

* ======================================================================
* Supplies and input
* ======================================================================

VVDD    VDD    0      {vdd}
VVSS    VSS    0      0
VIOVDD  IOVDD  0      {iovdd}
VIOVSS  IOVSS  0      0

* D is high and low for 20 ns each, for the swing and delay, and then
* toggles every 10 ns for the 1010 burst.
VD      D0     0      pwl(
+       0       0       2n      0       2.1n    {vdd}   22n     {vdd}   22.1n   0
+       42n     0       42.1n   {vdd}   52n     {vdd}   52.1n   0
+       62n     0       62.1n   {vdd}   72n     {vdd}   72.1n   0
+       82n     0       82.1n   {vdd}   92n     {vdd}   92.1n   0
+       102n    0       102.1n  {vdd}   112n    {vdd}   112.1n  0)

* From 122 ns D runs 8 bits of 1010 at each rate of the list, back to
* back and rising first.
*                                   start       rise  fall  width      period     pulses
VR400   D1     D0     pulse(0 {vdd} 122n        0.1n  0.1n  2.4n       5n         4)
VR500   D2     D1     pulse(0 {vdd} 142n        0.1n  0.1n  1.9n       4n         4)
VR600   D3     D2     pulse(0 {vdd} 158n        0.1n  0.1n  1.566667n  3.333333n  4)
VR700   D4     D3     pulse(0 {vdd} 171.333333n 0.1n  0.1n  1.328571n  2.857143n  4)
VR800   D5     D4     pulse(0 {vdd} 182.761905n 0.1n  0.1n  1.15n      2.5n       4)
VR1000  D6     D5     pulse(0 {vdd} 192.761905n 0.1n  0.1n  0.9n       2n         4)
VR1200  D7     D6     pulse(0 {vdd} 200.761905n 0.1n  0.1n  0.733333n  1.666667n  4)
VR1500  D8     D7     pulse(0 {vdd} 207.428571n 0.1n  0.1n  0.566667n  1.333333n  4)

* Static D for the resistance points: the gain is 0 through the
* transient and 1 for D high. EPATTERN passes the pattern on, and is
* turned off for the power-up transient.
EPATTERN  DPATTERN  0         D8     0      1
ESTATIC   D         DPATTERN  VDD    VSS    0

* IOVDD of the power-up transient and the pad levels of the resistance
* points, for the control block
.csparam iovdd_level = {iovdd}
.csparam up_near     = {0.8*iovdd}
.csparam up_far      = {0.7*iovdd}
.csparam down_near   = {0.2*iovdd}
.csparam down_far    = {0.3*iovdd}

* ======================================================================
* Device under test
* ======================================================================

XDUT    D PADP PADN IOVDD IOVSS VDD VSS bdrv_tx_typeb_x2

* ======================================================================
* Standard load
* ======================================================================

* VBIAS stays inside the row, so the termination's VBIAS strap is held
* at IOVDD, where the row's bias cell holds it.
XTERM   PADP PADN CT IOVDD IOVSS IOVDD VDD VSS bdrv_term
CCT     CT     IOVSS  10p
CPADP   PADP   IOVSS  2p
CPADN   PADN   IOVSS  2p

* ======================================================================
* Pad forcing
* ======================================================================

* Each switch ties one pad to its forcing source for the resistance
* points. Both are open through both transients, where their 1e12 ohm
* adds nothing that the figures show.
.model pad_force sw vt=0.5 vh=0 ron=1m roff=1e12
SFORCEP    PADP      FORCEP  ONP  0  pad_force
SFORCEN    PADN      FORCEN  ONN  0  pad_force
VFORCEP    FORCEP    0       0
VFORCEN    FORCEN    0       0
VONP       ONP       0       0
VONN       ONN       0       0

* ======================================================================
* Analyses
* ======================================================================

* The default solver is kept, as in the slice benches, where KLU took
* 124 times as long on the extracted slice.

* The figures are measured in this block. A .meas line in the deck would
* be measured again on the power-up transient and print its figure twice.
.control
define smaller(first, second) (first lt second) ? first : second
define larger(first, second)  (first gt second) ? first : second

* The step is bounded at 50 ps as in the slice benches.
tran 10p 213n 0 50p

* ======================================================================
* Swing and delay
* ======================================================================

* Each level is read at the end of its 20 ns half period. Both keep their
* sign, so a row stuck at one level or with its pads swapped reads
* negative.
let output_diff = v(PADP) - v(PADN)
meas tran swing_high find output_diff at=21.9n
meas tran swing_low  find output_diff at=41.9n
let swing_v = smaller(swing_high, -swing_low)
print swing_v

* D at half VDD to the zero crossing of PADP - PADN, for both edges. The
* output must first cross upwards, so a row with its pads swapped
* reads the time to the next edge of D.
let input_centred = v(D) - v(VDD)/2
meas tran d_rise   when input_centred=0 rise=1
meas tran d_fall   when input_centred=0 fall=1
meas tran out_rise when output_diff=0 rise=1
meas tran out_fall when output_diff=0 fall=1
let delay_ns = larger(out_rise - d_rise, out_fall - d_fall)*1e9
print delay_ns

* ======================================================================
* Balance
* ======================================================================

* Both steps are magnitudes, from the same two settled states as the
* swing. The swing step adds the two levels with their signs, which is
* the change of magnitude while the output follows D, so a row stuck at
* one level reads twice that level. Swapped pads read as balanced here
* and fail on swing_v.
let output_common = (v(PADP) + v(PADN))/2
meas tran common_high find output_common at=21.9n
meas tran common_low  find output_common at=41.9n
let vos_step_mv = abs(common_high - common_low)*1e3
let vod_step_mv = abs(swing_high + swing_low)*1e3
print vos_step_mv
print vod_step_mv

* ======================================================================
* Current
* ======================================================================

* The burst starts from the settled low level and every bit settles
* within its 10 ns, so its first 8 bits are already the steady pattern.
* VIOVDD also feeds the row's bias cell, so the cascode gates are
* counted as well.
meas tran iovdd_avg avg i(VIOVDD) from=42n to=122n
let current_ma = -iovdd_avg*1e3
print current_ma

* ======================================================================
* Rate
* ======================================================================

* The swing of a burst is the smaller of its high and low peaks over the
* last 1010 period of D, both keeping their sign. Any full period of the
* settled pattern holds both peaks, so the window need not follow the
* row's delay.
*
* At tt the last two periods of a burst agree within 0.1 percent up to
* 800 Mb/s and 0.4 percent at 1000 Mb/s. At 1200 and 1500 Mb/s the
* peaks still shrink by 1 to 2 percent a period, so those swings read a
* little high.
meas tran high_400   max output_diff from=137n        to=142n
meas tran low_400    min output_diff from=137n        to=142n
meas tran high_500   max output_diff from=154n        to=158n
meas tran low_500    min output_diff from=154n        to=158n
meas tran high_600   max output_diff from=168n        to=171.333333n
meas tran low_600    min output_diff from=168n        to=171.333333n
meas tran high_700   max output_diff from=179.904762n to=182.761905n
meas tran low_700    min output_diff from=179.904762n to=182.761905n
meas tran high_800   max output_diff from=190.261905n to=192.761905n
meas tran low_800    min output_diff from=190.261905n to=192.761905n
meas tran high_1000  max output_diff from=198.761905n to=200.761905n
meas tran low_1000   min output_diff from=198.761905n to=200.761905n
meas tran high_1200  max output_diff from=205.761905n to=207.428571n
meas tran low_1200   min output_diff from=205.761905n to=207.428571n
meas tran high_1500  max output_diff from=211.428571n to=212.761905n
meas tran low_1500   min output_diff from=211.428571n to=212.761905n

let swing_400  = smaller(high_400,  -low_400)
let swing_500  = smaller(high_500,  -low_500)
let swing_600  = smaller(high_600,  -low_600)
let swing_700  = smaller(high_700,  -low_700)
let swing_800  = smaller(high_800,  -low_800)
let swing_1000 = smaller(high_1000, -low_1000)
let swing_1200 = smaller(high_1200, -low_1200)
let swing_1500 = smaller(high_1500, -low_1500)
print swing_400
print swing_500
print swing_600
print swing_700
print swing_800
print swing_1000
print swing_1200
print swing_1500

* rate_mbps is the highest rate of the list whose burst reaches 80
* percent of swing_v, so it is no search between the listed rates, and
* a rate that passes above one that fails still counts. A row whose
* swing_v is not positive passes none and reads 0.
let rate_floor = 0.8*swing_v
print rate_floor
let rate_mbps  = (swing_v le 0) ? 0 :
+ (swing_1500 ge rate_floor) ? 1500 : (swing_1200 ge rate_floor) ? 1200 :
+ (swing_1000 ge rate_floor) ? 1000 : (swing_800  ge rate_floor) ? 800  :
+ (swing_700  ge rate_floor) ? 700  : (swing_600  ge rate_floor) ? 600  :
+ (swing_500  ge rate_floor) ? 500  : (swing_400  ge rate_floor) ? 400  : 0
print rate_mbps

* ======================================================================
* Drive resistance
* ======================================================================

* Each pad is forced to two levels near its settled one while D holds
* it there. The termination and the other pad carry part of the forced
* current, so each resistance is read from the rail current that only
* the driving device of the forced pad changes: IOVDD for a pull-up
* and IOVSS for a pull-down.

* PADP pull-up, D high
alter ESTATIC gain = 1
alter VONP dc = 1
alter VFORCEP dc = $&up_near
op
let up_padp_near = -i(VIOVDD)
alter VFORCEP dc = $&up_far
op
let up_padp_far = -i(VIOVDD)
let rup_padp_ohm = (up_near - up_far)/(up_padp_far - op1.up_padp_near)
print rup_padp_ohm
alter VONP dc = 0

* PADN pull-down, D high
alter VONN dc = 1
alter VFORCEN dc = $&down_near
op
let down_padn_near = i(VIOVSS)
alter VFORCEN dc = $&down_far
op
let down_padn_far = i(VIOVSS)
let rdown_padn_ohm = (down_far - down_near)/(down_padn_far - op3.down_padn_near)
print rdown_padn_ohm
alter VONN dc = 0

* PADN pull-up, D low
alter ESTATIC gain = 0
alter VONN dc = 1
alter VFORCEN dc = $&up_near
op
let up_padn_near = -i(VIOVDD)
alter VFORCEN dc = $&up_far
op
let up_padn_far = -i(VIOVDD)
let rup_padn_ohm = (up_near - up_far)/(up_padn_far - op5.up_padn_near)
print rup_padn_ohm
alter VONN dc = 0

* PADP pull-down, D low
alter VONP dc = 1
alter VFORCEP dc = $&down_near
op
let down_padp_near = i(VIOVSS)
alter VFORCEP dc = $&down_far
op
let down_padp_far = i(VIOVSS)
let rdown_padp_ohm = (down_far - down_near)/(down_padp_far - op7.down_padp_near)
print rdown_padp_ohm
alter VONP dc = 0

* The forcing sources go back to 0 V. Left at their last levels behind
* the open switches, they stopped the power-up transient of a scratch
* x2 row at 265 ns on the typeb island diode (timestep too small).
alter VFORCEP dc = 0
alter VFORCEN dc = 0

* ======================================================================
* Core supply off
* ======================================================================

* IOVDD rises from 0 V in 1 us with VDD at 0 V and D low, from an
* operating point with every supply at 0 V. VBIAS comes up through the
* RC of bdrv_bias in about 3.2 us (5 us limit), so PADP - PADN is read
* at 10 us, twice that limit, where a bias cell at its limit has settled
* as well.
alter EPATTERN gain = 0
alter VVDD dc = 0

* The operating point takes the dc value of VIOVDD, not the start of its
* pwl, so both are set.
alter VIOVDD dc = 0
alter VIOVDD pwl = [ 0 0 1u $&iovdd_level ]
* The step is bounded at 20 ns, as in the slice benches. Unbounded, the
* pad diodes (dpantenna, whose model carries a long transit time) of the
* two slices stalled the run with "Timestep too small" a quarter of the
* way up the ramp.
tran 50n 10u 0 20n
let off_diff = v(PADP) - v(PADN)
meas tran vddoff_v find off_diff at=10u
quit
.endc

.end
