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
* The pin edges are written in 1 ns segments, so that no time step spans the pin driver's switching,
* which stopped ngspice (design failures notes, "Solver stops at the ambient-loop phase edges").
vpd spd 0 pwl(0 {vdd}
+ 5.000u {vdd} 5.001u {0.9*vdd} 5.002u {0.8*vdd} 5.003u {0.7*vdd} 5.004u {0.6*vdd} 5.005u {0.5*vdd} 5.006u {0.4*vdd} 5.007u {0.3*vdd} 5.008u {0.2*vdd} 5.009u {0.1*vdd} 5.010u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0
+ 8.000u 0 8.001u {0.1*vdd} 8.002u {0.2*vdd} 8.003u {0.3*vdd} 8.004u {0.4*vdd} 8.005u {0.5*vdd} 8.006u {0.6*vdd} 8.007u {0.7*vdd} 8.008u {0.8*vdd} 8.009u {0.9*vdd} 8.010u {vdd}
+ 16.000u {vdd} 16.001u {0.9*vdd} 16.002u {0.8*vdd} 16.003u {0.7*vdd} 16.004u {0.6*vdd} 16.005u {0.5*vdd} 16.006u {0.4*vdd} 16.007u {0.3*vdd} 16.008u {0.2*vdd} 16.009u {0.1*vdd} 16.010u 0
+ 20.000u 0 20.001u {0.1*vdd} 20.002u {0.2*vdd} 20.003u {0.3*vdd} 20.004u {0.4*vdd} 20.005u {0.5*vdd} 20.006u {0.6*vdd} 20.007u {0.7*vdd} 20.008u {0.8*vdd} 20.009u {0.9*vdd} 20.010u {vdd}
+ 28.000u {vdd} 28.001u {0.9*vdd} 28.002u {0.8*vdd} 28.003u {0.7*vdd} 28.004u {0.6*vdd} 28.005u {0.5*vdd} 28.006u {0.4*vdd} 28.007u {0.3*vdd} 28.008u {0.2*vdd} 28.009u {0.1*vdd} 28.010u 0
+ 32.000u 0 32.001u {0.1*vdd} 32.002u {0.2*vdd} 32.003u {0.3*vdd} 32.004u {0.4*vdd} 32.005u {0.5*vdd} 32.006u {0.6*vdd} 32.007u {0.7*vdd} 32.008u {0.8*vdd} 32.009u {0.9*vdd} 32.010u {vdd}
+ 40.000u {vdd} 40.001u {0.9*vdd} 40.002u {0.8*vdd} 40.003u {0.7*vdd} 40.004u {0.6*vdd} 40.005u {0.5*vdd} 40.006u {0.4*vdd} 40.007u {0.3*vdd} 40.008u {0.2*vdd} 40.009u {0.1*vdd} 40.010u 0)
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp pwl(0 0 0.1u 0 0.11u 0.1u 19.5u 0.1u 19.51u 1u 31.5u 1u 31.51u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front
.end
