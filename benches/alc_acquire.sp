* SIAL-Front ambient loop: power-down current with alc_en high, acquisition from a wake-up and from a hold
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

* PINS
* pd falls at 5 us with alc_en high throughout. The first ambient phase starts from the precharged hold
* node with 0.1 uA, the second from the hold of the first after the ambient has stepped to 10 uA.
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

* benches/deck_retry.py puts a solver setting here, after a stop on the time step
* SOLVER SETTING

save i(vlp) i(vln) i(vsup) v(xdut.xalc.hold)
+ @n.xdut.xalc.xmem.nsg13_lv_pmos[ids] @n.xdut.xalc.xsink.nsg13_lv_nmos[ids]
+ @n.xdut.xalc.xfixn.nsg13_lv_nmos[ids] @n.xdut.xalc.xfixp.nsg13_lv_pmos[ids]
tran 5n 40u 0 10n

* POWER-DOWN CURRENT
meas tran idd_pd avg i(vsup) from=3u to=5u
let ipd = -idd_pd * 1e6
echo "ipd_ua = $&ipd"

* ACQUISITION
* The settling time is the last moment inside the phase at which the output is farther from its final
* value than 1 % of the ambient's output (2 Ia) or 20 nA, whichever is larger. An output that never
* settles gets the whole phase, so a loop that does not acquire cannot pass.
let iout = i(vlp) - i(vln)

meas tran final_wake avg iout from=19u to=20u
let tolerance_wake = 20n
if 0.02 * 0.1u gt tolerance_wake
  let tolerance_wake = 0.02 * 0.1u
end
let outside_wake = (abs(iout - final_wake) gt tolerance_wake) * (time - 8u)
meas tran late_wake max outside_wake from=8u to=20u
let acquire_wake = late_wake * 1e6
echo "acquire_wake_us = $&acquire_wake"
echo "acquire_us = $&acquire_wake"

meas tran final_hold avg iout from=36u to=37u
let tolerance_hold = 20n
if 0.02 * 10u gt tolerance_hold
  let tolerance_hold = 0.02 * 10u
end
let outside_hold = (abs(iout - final_hold) gt tolerance_hold) * (time - 25u)
meas tran late_hold max outside_hold from=25u to=37u
let acquire_hold = late_hold * 1e6
echo "acquire_hold_us = $&acquire_hold"
echo "acquire_us = $&acquire_hold"

* STEP OF THE SECOND PHASE
* The output starts near 2 x 9.9 uA and falls to its residual; how far it passes that residual shows
* the outer loop's damping.
meas tran start_hold avg iout from=24u to=25u
meas tran least_hold min iout from=25u to=37u
let overshoot = 100 * (final_hold - least_hold) / (start_hold - final_hold)
echo "acquire_overshoot_pct = $&overshoot"

* IN HOLD WITH 10 UA
meas tran held_output avg iout from=38u to=40u
let held_na = held_output * 1e9
echo "held_output_na = $&held_na"
meas tran hold_v avg v(xdut.xalc.hold) from=38u to=40u
echo "hold_v = $&hold_v"
meas tran memory_current avg @n.xdut.xalc.xmem.nsg13_lv_pmos[ids] from=38u to=40u
meas tran sink_current avg @n.xdut.xalc.xsink.nsg13_lv_nmos[ids] from=38u to=40u
meas tran fixed_sink avg @n.xdut.xalc.xfixn.nsg13_lv_nmos[ids] from=38u to=40u
meas tran fixed_source avg @n.xdut.xalc.xfixp.nsg13_lv_pmos[ids] from=38u to=40u
* Current that the block puts into each input in common: the source at inn and the fixed source at inp
* against the mirrored sink at inp and the fixed sink at inn, halved.
let common_mode = (abs(memory_current) + abs(fixed_source) - abs(sink_current) - abs(fixed_sink)) / 2
let common_mode_ua = common_mode * 1e6
let common_mode_size = abs(common_mode_ua)
echo "alc_cm_signed_ua = $&common_mode_ua"
echo "alc_cm_ua = $&common_mode_size"
let memory_ua = abs(memory_current) * 1e6
* A device current that the netlist does not name (an extracted block) reads as zero, so the figures above
* would be void; an empty figure makes the bench fail.
if memory_ua < 1
  echo "memory_ua ="
else
  echo "memory_ua = $&memory_ua"
end
.endc
.end
