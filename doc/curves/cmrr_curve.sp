* SIAL-Front CMRR against frequency, common-mode input current against differential photocurrent, 10 uA
.include ../../cells/sial_front.sp
.include ../../benches/lib/pin_driver.sp
.include ../../benches/lib/next_stage.sp
.include ../../benches/lib/photodiode.sp
.include ../../benches/lib/pins_static.sp
.include ../../benches/lib/alc_off.sp
.include ../../benches/lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param light=10u dm=1 cm=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc {light} pwl(0 {light} 1 {light}) ac {dm}
icmp 0 inp dc 0 ac {cm}
icmn 0 inn dc 0 ac {cm}

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vlp) i(vln)

* DIFFERENTIAL
optran 1 0 0 5n 8u 4u
ac dec 10 10k 10meg
let dm_gain = mag(i(vlp) - i(vln)) / 2

* COMMON MODE
alterparam dm=0
alterparam cm=1
reset
optran 1 0 0 5n 8u 4u
ac dec 10 10k 10meg
let cmrr = 20 * log10(ac1.dm_gain / mag(i(vlp) - i(vln)))
wrdata cmrr_lit.txt cmrr
meas ac cmrr_100k find cmrr at=100k
echo "cmrr_100k_db = $&cmrr_100k"
.endc
.end
