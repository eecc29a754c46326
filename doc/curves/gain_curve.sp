* SIAL-Front differential current gain and input impedance against frequency, dark and with 10 uA
.include ../../cells/sial_front.sp
.include ../../benches/lib/pin_driver.sp
.include ../../benches/lib/next_stage.sp
.include ../../benches/lib/photodiode.sp
.include ../../benches/lib/pins_static.sp
.include ../../benches/lib/alc_off.sp
.include ../../benches/lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param light=0 dm=1 test_p=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc {light} pwl(0 {light} 1 {light}) ac {dm}
iacp 0 inp dc 0 ac {test_p}

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vlp) i(vln) v(inp)

* GAIN, DARK
optran 1 0 0 5n 8u 4u
ac dec 20 10k 100meg
let gain_dark = mag(i(vlp) - i(vln)) / 2
wrdata gain_dark.txt gain_dark

* GAIN, 10 UA
alterparam light=10u
reset
optran 1 0 0 5n 8u 4u
ac dec 20 10k 100meg
let gain_lit = mag(i(vlp) - i(vln)) / 2
wrdata gain_lit.txt gain_lit

* ZIN OF INP, DARK AND 10 UA
alterparam dm=0
alterparam test_p=1
reset
optran 1 0 0 5n 8u 4u
ac dec 20 10k 100meg
let zin_lit = mag(v(inp))
wrdata zin_lit.txt zin_lit
alterparam light=0
reset
optran 1 0 0 5n 8u 4u
ac dec 20 10k 100meg
let zin_dark = mag(v(inp))
wrdata zin_dark.txt zin_dark
echo "curve_points = 81"
.endc
.end
