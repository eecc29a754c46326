* SIAL-Front ambient loop in hold: supply power, droop over 100 us with 10 uA held, LED current on top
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

* PINS AND LIGHT
* pd falls at 5 us. Tracking from 8 us, dark until 18 us, then 10 uA of ambient, held from 34 us. The LED
* adds 0 to 10 uA at 100 kHz from 139 us.
* The pin edges are written in 1 ns segments, so that no time step spans the pin driver's switching,
* which stopped ngspice (design failures notes, "Solver stops at the ambient-loop phase edges").
vpd spd 0 pwl(0 {vdd}
+ 5.000u {vdd} 5.001u {0.9*vdd} 5.002u {0.8*vdd} 5.003u {0.7*vdd} 5.004u {0.6*vdd} 5.005u {0.5*vdd} 5.006u {0.4*vdd} 5.007u {0.3*vdd} 5.008u {0.2*vdd} 5.009u {0.1*vdd} 5.010u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0
+ 8.000u 0 8.001u {0.1*vdd} 8.002u {0.2*vdd} 8.003u {0.3*vdd} 8.004u {0.4*vdd} 8.005u {0.5*vdd} 8.006u {0.6*vdd} 8.007u {0.7*vdd} 8.008u {0.8*vdd} 8.009u {0.9*vdd} 8.010u {vdd}
+ 34.000u {vdd} 34.001u {0.9*vdd} 34.002u {0.8*vdd} 34.003u {0.7*vdd} 34.004u {0.6*vdd} 34.005u {0.5*vdd} 34.006u {0.4*vdd} 34.007u {0.3*vdd} 34.008u {0.2*vdd} 34.009u {0.1*vdd} 34.010u 0)
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp pwl(0 0 18u 0 18.01u 10u)
iled inn inp pulse(0 10u 139u 10n 10n 4.99u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1

* benches/deck_retry.py puts a solver setting here, after a stop on the time step
* SOLVER SETTING

save i(vlp) i(vln) i(vsup) v(vsup)
tran 5n 179u 0 10n
let iout = i(vlp) - i(vln)
let supply_power = -i(vsup) * v(vsup)

* SUPPLY POWER, TRACKING IN THE DARK AND HOLDING 10 UA
meas tran power_dark avg supply_power from=16u to=18u
let power_dark_uw = power_dark * 1e6
echo "power_dark_uw = $&power_dark_uw"
echo "alc_power_uw = $&power_dark_uw"
meas tran power_held avg supply_power from=36u to=38u
let power_held_uw = power_held * 1e6
echo "power_held_uw = $&power_held_uw"
echo "alc_power_uw = $&power_held_uw"

* DROOP OVER 100 US OF HOLD
meas tran held_start avg iout from=35u to=36u
meas tran held_end avg iout from=135u to=136u
let droop = abs(held_end - held_start) * 1e9
echo "droop_na = $&droop"
let droop_signed = (held_end - held_start) * 1e9
echo "droop_signed_na = $&droop_signed"
let held_na = held_start * 1e9
echo "held_output_na = $&held_na"

* LED ON TOP OF THE HELD AMBIENT
* Plateaus are the last 1.5 us of each half period, as in the func bench.
let iin = 2 * 10u
meas tran high1 avg iout from=162.5u to=164u
meas tran low1 avg iout from=167.5u to=169u
meas tran high2 avg iout from=172.5u to=174u
meas tran low2 avg iout from=177.5u to=179u
meas tran peak2 max iout from=169u to=174u
let step = (high1 + high2 - low1 - low2) / 2
let gain_value = step / iin
let overshoot_value = 100 * (peak2 - high2) / (high2 - low2)
echo "gain = $&gain_value"
echo "overshoot_pct = $&overshoot_value"
.endc
.end
