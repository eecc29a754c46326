* SIAL-Front input impedance at 100 kHz, each input alone, dark and with 10 uA of photocurrent
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param light=0 test_p=1 test_n=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc {light} pwl(0 {light} 1 {light})
iacp 0 inp dc 0 ac {test_p}
iacn 0 inn dc 0 ac {test_n}

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
save v(inp) v(inn)

* Every case is a fresh circuit (alterparam and reset) whose operating point comes from powering up, so
* the bias start-up and ready flag act as on silicon; a second op in one circuit lands in a dead state.

* DARK
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let zin_value = mag(v(inp))
echo "zin_ohm = $&zin_value"
echo "zin_inp_dark_ohm = $&zin_value"
alterparam test_p=0
alterparam test_n=1
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let zin_value = mag(v(inn))
echo "zin_ohm = $&zin_value"
echo "zin_inn_dark_ohm = $&zin_value"

* 10 UA OF PHOTOCURRENT
alterparam light=10u
alterparam test_p=1
alterparam test_n=0
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let zin_value = mag(v(inp))
echo "zin_ohm = $&zin_value"
echo "zin_inp_lit_ohm = $&zin_value"
alterparam test_p=0
alterparam test_n=1
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let zin_value = mag(v(inn))
echo "zin_ohm = $&zin_value"
echo "zin_inn_lit_ohm = $&zin_value"
.endc
.end
