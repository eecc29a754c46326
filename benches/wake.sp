* SIAL-Front power-down current, wake-up with 10 uA of light to 1 % settling, then active supply power
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* POWER-DOWN UNTIL 5 US, LIGHT THROUGHOUT
vpd spd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
xdrivepd spd pd vdd 0 pin_driver
iph inn inp pwl(0 0 0.2u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

* INPUT SINK PROBE
* The clamps hold inp and inn at vss until ready, so the sinks themselves carry nothing then. A copy of
* one input-sink unit on vbn, drain at 0.25 V, reads what the line asks of them.
vprobe probe_drain 0 0.25
xprobe probe_drain xdut.vbn probe_source 0 sg13_lv_nmos w=5.35u l=2u
xprober probe_source 0 0 rhigh w=2u l=27.1u

.control
set num_threads=1
save v(inp) v(inn) v(pd) v(vdd) v(vsup) i(vlp) i(vln) i(vsup) v(xdut.vbn) v(xdut.ready) i(vprobe)
tran 5n 35u 0 20n

* POWER-DOWN CURRENT
meas tran idd_pd avg i(vsup) from=3u to=5u
let ipd = -idd_pd * 1e6
echo "ipd_ua = $&ipd"

* SETTLING FROM THE PD EDGE
let pd_share = v(pd) / v(vdd)
meas tran t_pd when pd_share = 0.5 fall=1
* The target is taken over 33 to 35 us, so a slow tail cannot pass as settled; the drift compares it
* with the output over 11 to 12 us.
meas tran final avg i(vlp) from=33u to=35u
meas tran final_n avg i(vln) from=33u to=35u
meas tran early avg i(vlp) from=11u to=12u
meas tran early_n avg i(vln) from=11u to=12u
let iout = i(vlp) - i(vln)
let target = final - final_n
let drift = 100 * abs((early - early_n) - target) / abs(target)
echo "drift_pct = $&drift"
let error = abs(iout - target) / abs(target)
meas tran t_settled when error = 0.01 cross=last
let wake = (t_settled - t_pd) * 1e6
echo "wake_us = $&wake"
let iout_abs = abs(iout)
meas tran peak_out max iout_abs from=5u to=12u
let peak_ua = peak_out * 1e6
let peak_ratio = peak_out / abs(target)
echo "wake_peak_ua = $&peak_ua"
echo "wake_peak_ratio = $&peak_ratio"

* CLAMP AND BIAS DURING WAKE-UP
let ready_share = v(xdut.ready) / v(vdd)
meas tran t_ready when ready_share = 0.5 rise=1
let ready_us = (t_ready - t_pd) * 1e6
echo "ready_us = $&ready_us"
let across = abs(v(inp) - v(inn))
meas tran peak_across max across from=5u to=12u
echo "peak_across_v = $&peak_across"
meas tran vbn_final avg v(xdut.vbn) from=11u to=12u
echo "vbn_v = $&vbn_final"
meas tran sink_ready find i(vprobe) at=t_ready
meas tran sink_final avg i(vprobe) from=11u to=12u
let sink_at_ready = 100 * sink_ready / sink_final
echo "sink_at_ready_pct = $&sink_at_ready"

* ACTIVE POWER
let supply_power = -i(vsup) * v(vsup)
meas tran power_on avg supply_power from=11u to=12u
let power = power_on * 1e6
echo "power_uw = $&power"
.endc
.end
