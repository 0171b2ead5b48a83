kit_tx: swing, balance, delay, current, rate and short current of two sg13g2_IOPadOut16mA
* ======================================================================
* kit_tx.sp              Kit output cell pair in the standard load
* ======================================================================

* ======================================================================
* Models and cells
* ======================================================================

* signoff writes header.spice (models, temperature, vdd, iovdd) and
* cells.spice, which holds bdrv_term, into the run folder.
.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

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
* transient and 1 for D high.
ESTATIC D      D8     VDD    VSS    0

* The second cell takes the complement of D at core level.
EDN     DN     0      VDD    D      1

* ======================================================================
* Kit output cells
* ======================================================================

XKITP   VSS VDD IOVSS IOVDD D  PADP sg13g2_IOPadOut16mA
XKITN   VSS VDD IOVSS IOVDD DN PADN sg13g2_IOPadOut16mA

* ======================================================================
* Standard load
* ======================================================================

* The kit cells have no VBIAS, so the termination's VBIAS strap is held
* at IOVDD, where the bias cell holds it in a row.
XTERM   PADP PADN CT IOVDD IOVSS IOVDD VDD VSS bdrv_term
CCT     CT     IOVSS  10p
CPADP   PADP   IOVSS  2p
CPADN   PADN   IOVSS  2p

* ======================================================================
* Pad holds
* ======================================================================

* Each switch ties one pad to the rail opposite its driven level for one
* short-circuit point. All are open through the transient, where their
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
* Swing and delay
* ======================================================================

* Each level is read at the end of its 20 ns half period. Both keep their
* sign, so a pair stuck at one level or with its pads swapped reads
* negative.
.meas tran swing_high find par('v(PADP)-v(PADN)') at=21.9n
.meas tran swing_low  find par('v(PADP)-v(PADN)') at=41.9n
.meas tran swing_v    param='min(swing_high, -swing_low)'

* D at half VDD to the zero crossing of PADP - PADN, for both edges. The
* output must first cross upwards, so a pair with its pads swapped
* reads the time to the next edge of D.
.meas tran d_rise     when v(D)='vdd/2' rise=1
.meas tran d_fall     when v(D)='vdd/2' fall=1
.meas tran out_rise   when par('v(PADP)-v(PADN)')=0 rise=1
.meas tran out_fall   when par('v(PADP)-v(PADN)')=0 fall=1
.meas tran delay_ns   param='max(out_rise - d_rise, out_fall - d_fall)*1e9'

* ======================================================================
* Balance
* ======================================================================

* Both steps are magnitudes, from the same two settled states as the
* swing, as in the slice benches. The swing step adds the two levels
* with their signs, so a pair stuck at one level reads twice that level.
.meas tran common_high find par('(v(PADP)+v(PADN))/2') at=21.9n
.meas tran common_low  find par('(v(PADP)+v(PADN))/2') at=41.9n
.meas tran vos_step_mv param='abs(common_high - common_low)*1e3'
.meas tran vod_step_mv param='abs(swing_high + swing_low)*1e3'

* ======================================================================
* Current
* ======================================================================

* The burst starts from the settled low level and every bit settles
* within its 10 ns, so its first 8 bits are already the steady pattern.
.meas tran iovdd_avg  avg i(VIOVDD) from=42n to=122n
.meas tran current_ma param='-iovdd_avg*1e3'

* ======================================================================
* Rate
* ======================================================================

* The swing of a burst is the smaller of its high and low peaks over the
* last 1010 period, both keeping their sign.
.meas tran high_400   max par('v(PADP)-v(PADN)') from=137n        to=142n
.meas tran low_400    min par('v(PADP)-v(PADN)') from=137n        to=142n
.meas tran high_500   max par('v(PADP)-v(PADN)') from=154n        to=158n
.meas tran low_500    min par('v(PADP)-v(PADN)') from=154n        to=158n
.meas tran high_600   max par('v(PADP)-v(PADN)') from=168n        to=171.333333n
.meas tran low_600    min par('v(PADP)-v(PADN)') from=168n        to=171.333333n
.meas tran high_700   max par('v(PADP)-v(PADN)') from=179.904762n to=182.761905n
.meas tran low_700    min par('v(PADP)-v(PADN)') from=179.904762n to=182.761905n
.meas tran high_800   max par('v(PADP)-v(PADN)') from=190.261905n to=192.761905n
.meas tran low_800    min par('v(PADP)-v(PADN)') from=190.261905n to=192.761905n
.meas tran high_1000  max par('v(PADP)-v(PADN)') from=198.761905n to=200.761905n
.meas tran low_1000   min par('v(PADP)-v(PADN)') from=198.761905n to=200.761905n
.meas tran high_1200  max par('v(PADP)-v(PADN)') from=205.761905n to=207.428571n
.meas tran low_1200   min par('v(PADP)-v(PADN)') from=205.761905n to=207.428571n
.meas tran high_1500  max par('v(PADP)-v(PADN)') from=211.428571n to=212.761905n
.meas tran low_1500   min par('v(PADP)-v(PADN)') from=211.428571n to=212.761905n

.meas tran swing_400  param='min(high_400, -low_400)'
.meas tran swing_500  param='min(high_500, -low_500)'
.meas tran swing_600  param='min(high_600, -low_600)'
.meas tran swing_700  param='min(high_700, -low_700)'
.meas tran swing_800  param='min(high_800, -low_800)'
.meas tran swing_1000 param='min(high_1000, -low_1000)'
.meas tran swing_1200 param='min(high_1200, -low_1200)'
.meas tran swing_1500 param='min(high_1500, -low_1500)'

* rate_mbps is the highest rate of the list whose burst reaches 80
* percent of swing_v, so it is no search between the listed rates, and
* a rate that passes above one that fails still counts. A pair whose
* swing_v is not positive passes none and reads 0.
.meas tran rate_floor param='0.8*swing_v'
.meas tran rate_mbps  param='swing_v <= 0 ? 0 :
+ swing_1500 >= rate_floor ? 1500 : swing_1200 >= rate_floor ? 1200 :
+ swing_1000 >= rate_floor ? 1000 : swing_800  >= rate_floor ? 800  :
+ swing_700  >= rate_floor ? 700  : swing_600  >= rate_floor ? 600  :
+ swing_500  >= rate_floor ? 500  : swing_400  >= rate_floor ? 400  : 0'

* ======================================================================
* Analyses
* ======================================================================

.options klu

* Every analysis starts from this block, and the .meas lines above are
* taken on its transient. A .tran line beside it would run the
* transient a second time.
.control

* The kit's darea and dperim diodes (the clamp gate antennas) carry a
* 700 ns transit time, on which every transient of these cells stalls
* with ever smaller steps. It is set to 0 for this bench only. The
* operating points and the short currents do not depend on it.
altermod darea tt=0
altermod dperim tt=0

* The step is bounded at 50 ps as in the slice benches. Against a 10 ps
* bound the pair moves by 1 ps in delay, 0.02 percent in current and not
* at all in rate (tt, 27 C), in a quarter of the time.
tran 10p 213n 0 50p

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

* With .meas lines in the deck, batch ngspice runs one more operating
* point after a block that ends without quit.
quit
.endc

.end
