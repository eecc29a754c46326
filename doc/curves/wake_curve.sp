* SIAL-Front wake-up from pd falling with 10 uA of light
.include ../../cells/sial_front.sp
.include ../../benches/lib/pin_driver.sp
.include ../../benches/lib/next_stage.sp
.include ../../benches/lib/photodiode.sp
.include ../../benches/lib/pins_static.sp
.include ../../benches/lib/alc_off.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* POWER-DOWN UNTIL 5 US, LIGHT THROUGHOUT
vpd spd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
xdrivepd spd pd vdd 0 pin_driver
iph inn inp pwl(0 0 0.2u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(xdut.ready) v(inp) v(inn) i(vlp) i(vln) i(vsup)
tran 5n 12u 0 20n
let iout_ua = (i(vlp) - i(vln)) * 1e6
let supply_ua = -i(vsup) * 1e6
let ready = v(xdut.ready)
let pd = v(pd)
let inp = v(inp)
let inn = v(inn)
wrdata wake.txt iout_ua supply_ua pd ready inp inn
meas tran iout_end avg iout_ua from=11u to=12u
echo "iout_end_ua = $&iout_end"
.endc
.end
