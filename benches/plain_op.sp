* SIAL-Front plain operating point of the enabled macro, no power-up transient
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc 0

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
save @n.xdut.xbias.xfoot.nsg13_lv_nmos[ids] v(xdut.ready) v(inp)
op
let reference_op_ua = abs(@n.xdut.xbias.xfoot.nsg13_lv_nmos[ids]) * 1e6
let ready_op_v = v(xdut.ready)
let inp_op_v = v(inp)
echo "reference_op_ua = $&reference_op_ua"
echo "ready_op_v = $&ready_op_v"
echo "inp_op_v = $&inp_op_v"
.endc
.end
