* SIAL-Front offset at seven trim codes, dark, for the trim transfer record
.include ../cells/sial_front.sp
.include ../benches/lib/pin_driver.sp
.include ../benches/lib/next_stage.sp
.include ../benches/lib/photodiode.sp
.include ../benches/lib/pins_static.sp
.include ../benches/lib/alc_off.sp
.include ../benches/lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc 0

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
save i(vlp) i(vln)

* The 10 ns power-up stopped at code 15 on 'timestep too small' at outp; 5 ns runs through.

* CODE -16
alterparam b4=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
optran 1 0 0 5n 8u 4u
op
let offset = (i(vlp) - i(vln)) * 1e9
echo "offset_code_m16_na = $&offset"

* CODE -8
alterparam b4=1
alterparam b3=1
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
optran 1 0 0 5n 8u 4u
op
let offset = (i(vlp) - i(vln)) * 1e9
echo "offset_code_m8_na = $&offset"

* CODE -1
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
optran 1 0 0 5n 8u 4u
op
let offset = (i(vlp) - i(vln)) * 1e9
echo "offset_code_m1_na = $&offset"

* CODE 0
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
optran 1 0 0 5n 8u 4u
op
let offset = (i(vlp) - i(vln)) * 1e9
echo "offset_code_p0_na = $&offset"

* CODE 1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=1
reset
optran 1 0 0 5n 8u 4u
op
let offset = (i(vlp) - i(vln)) * 1e9
echo "offset_code_p1_na = $&offset"

* CODE 8
alterparam b4=0
alterparam b3=1
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
optran 1 0 0 5n 8u 4u
op
let offset = (i(vlp) - i(vln)) * 1e9
echo "offset_code_p8_na = $&offset"

* CODE 15
alterparam b4=0
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
optran 1 0 0 5n 8u 4u
op
let offset = (i(vlp) - i(vln)) * 1e9
echo "offset_code_p15_na = $&offset"
.endc
.end
