tx_island: swing, balance, delay, current, rate, short current and core supply off of bdrv_slice_island
* ======================================================================
* tx_island.sp           Transmit bench of the islanded slice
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

* Static D for the short-circuit points: the gain is 0 through the
* transient and 1 for D high. EPATTERN passes the pattern on, and is
* turned off for the power-up transient.
EPATTERN  DPATTERN  0         D8     0      1
ESTATIC   D         DPATTERN  VDD    VSS    0

* IOVDD of the power-up transient, for the control block
.csparam iovdd_level = {iovdd}

* ======================================================================
* Device under test
* ======================================================================

XDUT    D PADP PADN VBIAS IOVDD IOVSS VDD VSS bdrv_slice_island

* The bias cell feeds VBIAS and abuts the slice as in a row, so its pad
* straps join PADP and PADN.
XBIAS   VBIAS IOVDD IOVSS VDD VSS PADP PADN bdrv_bias

* ======================================================================
* Standard load
* ======================================================================

XTERM   PADP PADN CT IOVDD IOVSS VBIAS VDD VSS bdrv_term
CCT     CT     IOVSS  10p
CPADP   PADP   IOVSS  2p
CPADN   PADN   IOVSS  2p

* ======================================================================
* Pad holds
* ======================================================================

* Each switch ties one pad to the rail opposite its driven level for one
* short-circuit point. All are open through both transients, where their
* 1e12 ohm adds nothing that the figures show.
.model pad_hold sw vt=0.5 vh=0 ron=1m roff=1e12
SPADNUP    PADN      IOVDD  PADNUP    0  pad_hold
SPADPUP    PADP      IOVDD  PADPUP    0  pad_hold
SPADPDOWN  PADP      IOVSS  PADPDOWN  0  pad_hold
SPADNDOWN  PADN      IOVSS  PADNDOWN  0  pad_hold
VPADNUP    PADNUP    0      0
VPADPUP    PADPUP    0      0
VPADPDOWN  PADPDOWN  0      0
VPADNDOWN  PADNDOWN  0      0

* ======================================================================
* Analyses
* ======================================================================

* The default solver is kept. On the extracted slice at tt, 27 C, KLU
* took 28 times as many steps over the first 5 ns and 124 times as long.

* The figures are measured in this block. A .meas line in the deck would
* be measured again on the power-up transient and print its figure twice.
.control
define smaller(first, second) (first lt second) ? first : second
define larger(first, second)  (first gt second) ? first : second

* The step is bounded at 50 ps, which keeps the run four times shorter
* than the 10 ps of tstep alone; the delay moves by at most 4.3 ps (ff)
* and the current by less than its fifth digit.
tran 10p 213n 0 50p

* ======================================================================
* Swing and delay
* ======================================================================

* Each level is read at the end of its 20 ns half period. Both keep their
* sign, so a slice stuck at one level or with its pads swapped reads
* negative.
let output_diff = v(PADP) - v(PADN)
meas tran swing_high find output_diff at=21.9n
meas tran swing_low  find output_diff at=41.9n
let swing_v = smaller(swing_high, -swing_low)
print swing_v

* D at half VDD to the zero crossing of PADP - PADN, for both edges. The
* output must first cross upwards, so a slice with its pads swapped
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
* the change of magnitude while the output follows D, so a slice stuck at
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
* VIOVDD also feeds VBIAS, so the cascode gates are counted as well.
meas tran iovdd_avg avg i(VIOVDD) from=42n to=122n
let current_ma = -iovdd_avg*1e3
print current_ma

* ======================================================================
* Rate
* ======================================================================

* The swing of a burst is the smaller of its high and low peaks over the
* last 1010 period of D, both keeping their sign. Any full period of the
* settled pattern holds both peaks, so the window need not follow the
* slice's delay.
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
* a rate that passes above one that fails still counts. A slice whose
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
* Short current
* ======================================================================

* PADN held at IOVDD, D high
alter ESTATIC gain = 1
alter VPADNUP dc = 1
op
let short_padn_high = i(VIOVSS)*1e3
print short_padn_high
alter VPADNUP dc = 0

* PADP held at IOVSS, D high
alter VPADPDOWN dc = 1
op
let short_padp_high = -i(VIOVDD)*1e3
print short_padp_high
alter VPADPDOWN dc = 0

* PADP held at IOVDD, D low
alter ESTATIC gain = 0
alter VPADPUP dc = 1
op
let short_padp_low = i(VIOVSS)*1e3
print short_padp_low
alter VPADPUP dc = 0

* PADN held at IOVSS, D low
alter VPADNDOWN dc = 1
op
let short_padn_low = -i(VIOVDD)*1e3
print short_padn_low
alter VPADNDOWN dc = 0

* Each op opens a plot of its own, op1 to op4 after the transient's
* tran1, so the earlier points are named by their plots. The vector
* starts from the first point, so no slot holds a value that no point
* gave.
let short = op1.short_padn_high*unitvec(4)
let short[1] = op2.short_padp_high
let short[2] = op3.short_padp_low
let short[3] = short_padn_low
let short_ma = vecmax(short)
print short_ma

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
* The step is bounded at 20 ns. Unbounded, the typeb slice's pad diode
* (dpantenna, whose model carries a long transit time) stalled the run
* with "Timestep too small" a quarter of the way up the ramp.
tran 50n 10u 0 20n
let off_diff = v(PADP) - v(PADN)
meas tran vddoff_v find off_diff at=10u
quit
.endc

.end
