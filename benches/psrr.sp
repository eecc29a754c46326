* SIAL-Front differential output current for 10 mV of supply ripple at 1 MHz
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0

vsup vsup 0 dc {vdd} ac 10m
rsup vsup vdd 0.5

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1

* the operating point comes from powering up, so the bias start-up and ready flag act as on silicon
optran 1 0 0 5n 8u 4u
save i(vlp) i(vln)
ac lin 1 1meg 1meg
let ripple = mag(i(vlp) - i(vln)) * 1e9
echo "ripple_na = $&ripple"
.endc
.end
