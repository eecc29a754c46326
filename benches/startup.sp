* SIAL-Front reference start-up: 10 us and 100 ns supply ramps, and an enable edge at full supply
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0
.param ramp=10u pd_high=0 pd_fall=5u powered=0

* The dc values hold zero through the transients, whose first point is taken from them, and
* serve the powered-up operating point at full supply once powered is set.
vsup vsup 0 dc {powered*vdd} pwl(0 {powered*vdd} {ramp} {vdd})
rsup vsup vdd 0.5

* NEXT STAGE, RAMPED WITH THE SUPPLY
vlp lp 0 dc {powered*0.6} pwl(0 {powered*0.6} {ramp} 0.6)
rlp outp lp 10
clp outp 0 1p
vln ln 0 dc {powered*0.6} pwl(0 {powered*0.6} {ramp} 0.6)
rln outn ln 10
cln outn 0 1p

* PD THROUGH THE PIN DRIVER
vpd spd 0 dc 0 pwl(0 {pd_high*vdd} {pd_fall} {pd_high*vdd} {pd_fall+10n} 0)
xdrivepd spd pd vdd 0 pin_driver
iph inn inp dc 0

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1

* Reference loop current (foot switch of the reference resistor) and zero-TC loop current, with
* their values at tt as the base of the ratios. A dead reference gets the whole window as its
* settling time, so a missing start-up can never pass as settled.
let reference_tt = 1.251e-6
let zero_tc_tt = 1.010e-6
let dead_share = 0.3
save @n.xdut.xbias.xfoot.nsg13_lv_nmos[ids] @n.xdut.xbias.xmbzsw.nsg13_lv_nmos[ids] v(vdd) v(pd) v(xdut.ready)

* Every transient steps at most 10 ns. A loop that starts late, from leakage near 0.92 V at
* slow_cold, snaps from 10 to 90 % of its current in under 60 ns, and a 20 ns step across that
* edge drove the Newton iteration to NaN, and every shorter retry stayed NaN. The 100 ns ramp and the
* enable edge step at most 2 ns, because 10 ns steps stopped the same way at slow_cold there.

* 10 US SUPPLY RAMP
tran 10n 30u 0 10n
let reference = abs(@n.xdut.xbias.xfoot.nsg13_lv_nmos[ids])
let zero_tc = abs(@n.xdut.xbias.xmbzsw.nsg13_lv_nmos[ids])
meas tran final_slow avg reference from=28u to=30u
meas tran zero_tc_final avg zero_tc from=28u to=30u
let error = abs(reference - final_slow) / final_slow
meas tran settled_slow when error = 0.02 cross=last
let after_ramp = settled_slow - 10u
let settle_slow = (after_ramp gt 0) * abs(after_ramp) * 1e6
if final_slow < dead_share * reference_tt
  let settle_slow = 20
end
echo "settle_slow_ramp_us = $&settle_slow"
let reference_ua = final_slow * 1e6
let bias_ratio = final_slow / reference_tt
let zero_tc_ua = zero_tc_final * 1e6
let zero_tc_ratio = zero_tc_final / zero_tc_tt
echo "reference_ua = $&reference_ua"
echo "bias_ratio = $&bias_ratio"
echo "zero_tc_ua = $&zero_tc_ua"
echo "zero_tc_ratio = $&zero_tc_ratio"

* Lowest supply above 0.1 V at which ready is high; a ready that never rises reads 10 V more
let ready_share = v(xdut.ready) / (v(vdd) + 1e-3)
let ready_level = v(vdd) + 10 * (ready_share lt 0.5) + 10 * (v(vdd) lt 0.1)
meas tran ready_supply min ready_level
echo "ready_supply_v = $&ready_supply"

* 100 NS SUPPLY RAMP
alterparam ramp=100n
reset
save @n.xdut.xbias.xfoot.nsg13_lv_nmos[ids] @n.xdut.xbias.xmbzsw.nsg13_lv_nmos[ids] v(vdd) v(pd)
tran 2n 15u 0 2n
let reference = abs(@n.xdut.xbias.xfoot.nsg13_lv_nmos[ids])
meas tran final_fast avg reference from=13u to=15u
let error = abs(reference - final_fast) / final_fast
meas tran settled_fast when error = 0.02 cross=last
let after_ramp = settled_fast - 100n
let settle_fast = (after_ramp gt 0) * abs(after_ramp) * 1e6
if final_fast < dead_share * reference_tt
  let settle_fast = 14.9
end
echo "settle_fast_ramp_us = $&settle_fast"

* ENABLE EDGE AT FULL SUPPLY
alterparam pd_high=1
reset
save @n.xdut.xbias.xfoot.nsg13_lv_nmos[ids] @n.xdut.xbias.xmbzsw.nsg13_lv_nmos[ids] v(vdd) v(pd)
tran 2n 15u 0 2n
let reference = abs(@n.xdut.xbias.xfoot.nsg13_lv_nmos[ids])
let pd_share = v(pd) / v(vdd)
* The edge is taken after the 100 ns supply ramp, during which pd lags vdd and pd_share passes 0.5 too.
meas tran edge when pd_share = 0.5 fall=1 td=1u
meas tran final_edge avg reference from=13u to=15u
let error = abs(reference - final_edge) / final_edge
meas tran settled_edge when error = 0.02 cross=last
let after_edge = settled_edge - edge
let settle_edge = (after_edge gt 0) * after_edge * 1e6
if final_edge < dead_share * reference_tt
  let settle_edge = 10
end
echo "settle_enable_us = $&settle_edge"

* WORST CASE
let settle = tran1.settle_slow
if tran2.settle_fast > settle
  let settle = tran2.settle_fast
end
if tran3.settle_edge > settle
  let settle = tran3.settle_edge
end
echo "settle_us = $&settle"

* POWERED-UP OPERATING POINT
* A plain op of the enabled macro lands on the powered-up state at tt and fast_hot but stops at
* slow_cold (source stepping fails where ready rises and the clamps release), and its errors would
* void this bench, so the figure here still comes through optran and the plain op runs in the
* plain_op bench outside CI.
alterparam pd_high=0
alterparam powered=1
reset
save @n.xdut.xbias.xfoot.nsg13_lv_nmos[ids]
optran 1 0 0 5n 8u 4u
op
let reference_optran_ua = abs(@n.xdut.xbias.xfoot.nsg13_lv_nmos[ids]) * 1e6
echo "reference_optran_ua = $&reference_optran_ua"
.endc
.end
