* SIAL-Front whole macro: 0 to 10 uA photocurrent at 100 kHz, output step over input step
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* PD RELEASED AT 1 US, LIGHT FROM 5 US
vpd spd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xdrivepd spd pd vdd 0 pin_driver
iph inn inp pulse(0 10u 5u 10n 10n 4.99u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 sial_front

.control
set num_threads=1
save v(inp) v(inn) v(outn) v(vdd) v(xdut.sp) v(xdut.xcore.xp) v(xdut.xmirror.dp)
+ i(vlp) i(vln) i(vsup)
tran 5n 35u 0 20n

let iout = i(vlp) - i(vln)
let iin = 2 * 10u

* PLATEAUS, LAST 1.5 US OF EACH HALF PERIOD
meas tran high2 avg iout from=18.5u to=20u
meas tran low2 avg iout from=23.5u to=25u
meas tran high3 avg iout from=28.5u to=30u
meas tran low3 avg iout from=33.5u to=35u
meas tran peak3 max iout from=25u to=30u
meas tran dark avg iout from=3.5u to=5u
let dark_na = dark * 1e9
let step = (high2 + high3 - low2 - low3) / 2
let gain_value = step / iin
let overshoot_value = 100 * (peak3 - high3) / (high3 - low3)
echo "gain = $&gain_value"
echo "overshoot_pct = $&overshoot_value"
echo "dark_offset_na = $&dark_na"

* OPERATING POINT, LIT AND DARK: M3 DRAINS ON THE INPUTS, M4 ON THE OPPOSITE OUTPUT, M5 ON THE MIRROR DIODE
meas tran vinp_lit avg v(inp) from=28.5u to=30u
meas tran vinp_dark avg v(inp) from=33.5u to=35u
meas tran vd_m5p avg v(xdut.xmirror.dp) from=33.5u to=35u
meas tran vd_m4p avg v(outn) from=33.5u to=35u
let ib1_headroom = v(vdd) - v(xdut.xcore.xp)
let m2_headroom = v(xdut.xcore.xp) - v(xdut.sp)
meas tran ib1_vsd_v avg ib1_headroom from=33.5u to=35u
meas tran m2_vsd_lit_v avg m2_headroom from=28.5u to=30u
meas tran idd avg i(vsup) from=33.5u to=35u
let idd_ua = -idd * 1e6
echo "supply_ua = $&idd_ua"
.endc
.end
