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
* pd falls at 5 us with alc_en high. Each ambient level gets a 12 us ambient phase and a 4 us hold, whose
* last 2 us give the residual: 0.1 uA held from 20 us, 1 uA from 37 us and 10 uA from 54 us.
vpd spd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0 8u 0 8.01u {vdd} 20u {vdd} 20.01u 0 25u 0 25.01u {vdd} 37u {vdd} 37.01u 0 42u 0 42.01u {vdd} 54u {vdd} 54.01u 0)
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp pwl(0 0 0.1u 0 0.11u 0.1u 24u 0.1u 24.01u 1u 41u 1u 41.01u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front
.end
