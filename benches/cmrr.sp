* SIAL-Front CMRR at 100 kHz: common-mode input current against differential photocurrent, dark and lit
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param light=0 dm=1 cm=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc {light} pwl(0 {light} 1 {light}) ac {dm}
icmp 0 inp dc 0 ac {cm}
icmn 0 inn dc 0 ac {cm}

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
save i(vlp) i(vln)

* Every case is a fresh circuit (alterparam and reset) whose operating point comes from powering up, so
* the bias start-up and ready flag act as on silicon; a second op in one circuit lands in a dead state.

* DARK
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let dm_dark = mag(i(vlp) - i(vln)) / 2
alterparam dm=0
alterparam cm=1
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let cmrr_dark = 20 * log10(ac1.dm_dark / mag(i(vlp) - i(vln)))
echo "cmrr_db = $&cmrr_dark"
echo "cmrr_dark_db = $&cmrr_dark"

* 10 UA OF PHOTOCURRENT
alterparam light=10u
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let cm_lit = mag(i(vlp) - i(vln))
alterparam dm=1
alterparam cm=0
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let cmrr_lit = 20 * log10(mag(i(vlp) - i(vln)) / 2 / ac3.cm_lit)
echo "cmrr_db = $&cmrr_lit"
echo "cmrr_lit_db = $&cmrr_lit"
.endc
.end
