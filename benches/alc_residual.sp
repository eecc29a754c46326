* SIAL-Front ambient loop: residual in hold after trim, ambient 0.1, 1 and 10 uA (driven by trim/alc_residual_bench.py)
.include $ROOT/cells/sial_front.sp
.include $ROOT/benches/lib/pin_driver.sp
.include $ROOT/benches/lib/next_stage.sp
.include $ROOT/benches/lib/photodiode.sp
.include $ROOT/benches/lib/pins_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

* The supply starts at vdd, or ramps up in power-down with supply_start=0, which the solver retries use.
.param supply_start=1
vsup vsup 0 pwl(0 {supply_start*vdd} 0.5u {vdd})
rsup vsup vdd 0.5

* CYCLE
* pd falls at 5 us with alc_en high. Each ambient level gets an 8 us ambient phase and a 3 us hold, whose
* last 1.5 us give the residual: 0.1 uA held from 16 us, 1 uA from 28 us and 10 uA from 40 us.
vpd spd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0 8u 0 8.01u {vdd} 16u {vdd} 16.01u 0 20u 0 20.01u {vdd} 28u {vdd} 28.01u 0 32u 0 32.01u {vdd} 40u {vdd} 40.01u 0)
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp pwl(0 0 0.1u 0 0.11u 0.1u 19.5u 0.1u 19.51u 1u 31.5u 1u 31.51u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front
.end
