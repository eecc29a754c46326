* SIAL-Front PPG cycle: wake-up with 10 uA of ambient, ambient phase, hold, and a 2 us LED pulse of 10 uA
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

* The supply starts at vdd, or ramps up in power-down with supply_start=0, which the solver retries use.
.param supply_start=1
vsup vsup 0 pwl(0 {supply_start*vdd} 0.5u {vdd})
rsup vsup vdd 0.5

* CYCLE
* pd falls at 5 us, the ambient phase runs from 8 to 20 us, and the LED pulse starts at 22 us. The pulse
* has 10 ns edges and a 1.99 us top, so its charge is exactly 10 uA x 2 us.
* The pin edges are written in 1 ns segments, so that no time step spans the pin driver's switching,
* which stopped ngspice (design failures notes, "Solver stops at the ambient-loop phase edges").
vpd spd 0 pwl(0 {vdd}
+ 5.000u {vdd} 5.001u {0.9*vdd} 5.002u {0.8*vdd} 5.003u {0.7*vdd} 5.004u {0.6*vdd} 5.005u {0.5*vdd} 5.006u {0.4*vdd} 5.007u {0.3*vdd} 5.008u {0.2*vdd} 5.009u {0.1*vdd} 5.010u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0
+ 8.000u 0 8.001u {0.1*vdd} 8.002u {0.2*vdd} 8.003u {0.3*vdd} 8.004u {0.4*vdd} 8.005u {0.5*vdd} 8.006u {0.6*vdd} 8.007u {0.7*vdd} 8.008u {0.8*vdd} 8.009u {0.9*vdd} 8.010u {vdd}
+ 20.000u {vdd} 20.001u {0.9*vdd} 20.002u {0.8*vdd} 20.003u {0.7*vdd} 20.004u {0.6*vdd} 20.005u {0.5*vdd} 20.006u {0.4*vdd} 20.007u {0.3*vdd} 20.008u {0.2*vdd} 20.009u {0.1*vdd} 20.010u 0)
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp pwl(0 0 0.5u 0 0.51u 10u)
iled inn inp pwl(0 0 22u 0 22.01u 10u 24u 10u 24.01u 0)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1

* benches/deck_retry.py puts a solver setting here, after a stop on the time step
* SOLVER SETTING

save i(vlp) i(vln)
tran 2n 25u 0 5n
let iout = i(vlp) - i(vln)

* PULSE CHARGE AGAINST THE HELD OUTPUT
* The output carries 2 I for a photocurrent I, so the pulse's charge at the output is 2 x 20 pC. The
* integral runs to 0.5 us past the end of the pulse, so the buffer's own tail is inside it.
meas tran baseline avg iout from=21u to=22u
let excess = iout - baseline
meas tran pulse_charge integ excess from=22u to=24.51u
let charge_ratio = pulse_charge / (2 * 10u * 2u)
echo "charge_ratio = $&charge_ratio"
let baseline_na = baseline * 1e9
echo "held_output_na = $&baseline_na"
.endc
.end
