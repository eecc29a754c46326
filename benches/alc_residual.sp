* SIAL-Front ambient loop: residual in hold after trim, ambient 0.1, 1 and 10 uA (driven by trim/alc_residual_bench.py)
.include $ROOT/cells/sial_front.sp
.include $ROOT/benches/lib/pin_driver.sp
.include $ROOT/benches/lib/next_stage.sp
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/pins_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* CYCLE
* pd falls at 1 us with alc_en high. Each ambient level gets an 8 us ambient phase and a 3 us hold, whose
* last 1.5 us give the residual: 0.1 uA held from 12 us, 1 uA from 24 us and 10 uA from 36 us.
vpd spd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0 4u 0 4.01u {vdd} 12u {vdd} 12.01u 0 16u 0 16.01u {vdd} 24u {vdd} 24.01u 0 28u 0 28.01u {vdd} 36u {vdd} 36.01u 0)
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp pwl(0 0 0.1u 0 0.11u 0.1u 15.5u 0.1u 15.51u 1u 27.5u 1u 27.51u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front
.end
