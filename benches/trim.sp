* SIAL-Front trim: offset at code 0, code from the trim procedure, offset again (driven by trim/trim_bench.py)
.include $ROOT/cells/sial_front.sp
.include $ROOT/benches/lib/pin_driver.sp
.include $ROOT/benches/lib/next_stage.sp
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/pins_static.sp
.include $ROOT/benches/lib/alc_off.sp
.include $ROOT/benches/lib/pd_static.sp
.include $ROOT/benches/lib/reference_probe.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc 0

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front
.end
