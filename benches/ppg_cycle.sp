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
vpd spd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
xdrivepd spd pd vdd 0 pin_driver
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 pwl(0 0 8u 0 8.01u {vdd} 20u {vdd} 20.01u 0)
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
