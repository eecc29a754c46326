* SIAL-Front ambient loop acquisition curve: wake-up with alc_en high, 0.1 uA from wake-up, 10 uA from a hold
.include ../../cells/sial_front.sp
.include ../../benches/lib/pin_driver.sp
.include ../../benches/lib/next_stage.sp
.include ../../benches/lib/photodiode.sp
.include ../../benches/lib/pins_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

* A copy of benches/alc_acquire.sp that writes the waveforms; keep the two alike.
* The supply starts at vdd, or ramps up in power-down with supply_start=0, which the solver retries use.
.param supply_start=1
vsup vsup 0 pwl(0 {supply_start*vdd} 0.5u {vdd})
rsup vsup vdd 0.5

* PINS
* pd falls at 5 us with alc_en high throughout. The first ambient phase (8 to 20 us) starts from the
* precharged hold node with 0.1 uA, the second (25 to 37 us) from the hold of the first after the ambient
* has stepped to 10 uA at 22 us.
* The pin edges are written in 1 ns segments, so that no time step spans the pin driver's switching,
* which stopped ngspice (design failures notes, "Solver stops at the ambient-loop phase edges").
vpd spd 0 pwl(0 {vdd}
+ 5.000u {vdd} 5.001u {0.9*vdd} 5.002u {0.8*vdd} 5.003u {0.7*vdd} 5.004u {0.6*vdd} 5.005u {0.5*vdd} 5.006u {0.4*vdd} 5.007u {0.3*vdd} 5.008u {0.2*vdd} 5.009u {0.1*vdd} 5.010u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0
+ 8.000u 0 8.001u {0.1*vdd} 8.002u {0.2*vdd} 8.003u {0.3*vdd} 8.004u {0.4*vdd} 8.005u {0.5*vdd} 8.006u {0.6*vdd} 8.007u {0.7*vdd} 8.008u {0.8*vdd} 8.009u {0.9*vdd} 8.010u {vdd}
+ 20.000u {vdd} 20.001u {0.9*vdd} 20.002u {0.8*vdd} 20.003u {0.7*vdd} 20.004u {0.6*vdd} 20.005u {0.5*vdd} 20.006u {0.4*vdd} 20.007u {0.3*vdd} 20.008u {0.2*vdd} 20.009u {0.1*vdd} 20.010u 0
+ 25.000u 0 25.001u {0.1*vdd} 25.002u {0.2*vdd} 25.003u {0.3*vdd} 25.004u {0.4*vdd} 25.005u {0.5*vdd} 25.006u {0.6*vdd} 25.007u {0.7*vdd} 25.008u {0.8*vdd} 25.009u {0.9*vdd} 25.010u {vdd}
+ 37.000u {vdd} 37.001u {0.9*vdd} 37.002u {0.8*vdd} 37.003u {0.7*vdd} 37.004u {0.6*vdd} 37.005u {0.5*vdd} 37.006u {0.4*vdd} 37.007u {0.3*vdd} 37.008u {0.2*vdd} 37.009u {0.1*vdd} 37.010u 0)
xdrivetrack strack alc_track vdd 0 pin_driver
iph inn inp pwl(0 0 0.1u 0 0.11u 0.1u 22u 0.1u 22.01u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* benches/deck_retry.py puts a solver setting here, after a stop on the time step
* SOLVER SETTING

save i(vlp) i(vln) v(pd) v(alc_track) v(xdut.ready) v(xdut.xalc.hold)
tran 5n 40u 0 10n
let iout = i(vlp) - i(vln)
let iout_ua = iout * 1e6
let pd = v(pd)
let track = v(alc_track)
let ready = v(xdut.ready)
let hold = v(xdut.xalc.hold)
wrdata alc_acquire.txt iout_ua pd track ready hold

* ACQUISITION TIMES, AS IN benches/alc_acquire.sp
meas tran final_wake avg iout from=19u to=20u
let tolerance_wake = 20n
if 0.02 * 0.1u gt tolerance_wake
  let tolerance_wake = 0.02 * 0.1u
end
let outside_wake = (abs(iout - final_wake) gt tolerance_wake) * (time - 8u)
meas tran late_wake max outside_wake from=8u to=20u
let acquire_wake = late_wake * 1e6
echo "acquire_wake_us = $&acquire_wake"
let final_wake_na = final_wake * 1e9
echo "final_wake_na = $&final_wake_na"

meas tran final_hold avg iout from=36u to=37u
let tolerance_hold = 20n
if 0.02 * 10u gt tolerance_hold
  let tolerance_hold = 0.02 * 10u
end
let outside_hold = (abs(iout - final_hold) gt tolerance_hold) * (time - 25u)
meas tran late_hold max outside_hold from=25u to=37u
let acquire_hold = late_hold * 1e6
echo "acquire_hold_us = $&acquire_hold"
let final_hold_na = final_hold * 1e9
echo "final_hold_na = $&final_hold_na"

meas tran start_hold avg iout from=24u to=25u
meas tran least_hold min iout from=25u to=37u
let overshoot = 100 * (final_hold - least_hold) / (start_hold - final_hold)
echo "acquire_overshoot_pct = $&overshoot"
let start_hold_ua = start_hold * 1e6
echo "start_hold_ua = $&start_hold_ua"
meas tran held_output avg iout from=38u to=40u
let held_na = held_output * 1e9
echo "held_output_na = $&held_na"
.endc
.end
