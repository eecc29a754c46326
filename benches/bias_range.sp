* SIAL-Front bias currents of the powered-up macro, as ratios to their values at tt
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

* Same tt bases as the startup bench
let reference_tt = 1.251e-6
let zero_tc_tt = 1.010e-6
save @n.xdut.xbias.xfoot.nsg13_lv_nmos[ids] @n.xdut.xbias.xmbzsw.nsg13_lv_nmos[ids] v(xdut.ref)
optran 1 0 0 5n 8u 4u
op
let bias_ratio = abs(@n.xdut.xbias.xfoot.nsg13_lv_nmos[ids]) / reference_tt
let zero_tc_ratio = abs(@n.xdut.xbias.xmbzsw.nsg13_lv_nmos[ids]) / zero_tc_tt
let ref_v = v(xdut.ref)
echo "bias_ratio = $&bias_ratio"
* The zero-TC loop current is not a bias current: ref and the vcg shift use its product with rhigh.
echo "zero_tc_ratio = $&zero_tc_ratio"
echo "ref_v = $&ref_v"
.endc
.end
