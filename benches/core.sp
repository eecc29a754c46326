* sial_core in the whole macro: input-node level, dark and with 10 uA of light
.include ../cells/sial_front.sp
.include ../cells/sial_bias.sp
.include ../cells/sial_aux.sp
.include ../cells/sial_mirror.sp
.include ../cells/sial_dac.sp
.include ../cells/sial_ctrl.sp
.include ../cells/sial_alc.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0 light=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc {light} pwl(0 {light} 1 {light})

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
save v(inp) v(inn)

* With the drawn core alone extracted, the 10 ns power-up stops on 'timestep too small' at slow_cold while
* 5, 8 and 20 ns run through to the same level, so this bench powers up in 5 ns steps.
optran 1 0 0 5n 8u 4u
op
let level = (v(inp) + v(inn)) / 2
echo "input_level_v = $&level"
alterparam light=10u
reset
optran 1 0 0 5n 8u 4u
op
let level = (v(inp) + v(inn)) / 2
echo "input_level_v = $&level"
.endc
.end
