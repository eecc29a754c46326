* sial_alc alone, precharged: memory current over eight replica currents, and the NMOS mirror's ratio
.include ../cells/sial_bias.sp
.include ../cells/sial_alc.sp
.include lib/pin_driver.sp

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* BIAS NETWORK, ENABLED
ven sen 0 {vdd}
xdriveen sen en vdd 0 pin_driver
venb senb 0 0
xdriveenb senb en_b vdd 0 pin_driver
xbias vdd 0 en en_b vbn vbp vcg ref ready sial_bias

* CONTROL PINS: ON, PRECHARGING, NOT TRACKING
von son 0 {vdd}
xdriveon son alc_on vdd 0 pin_driver
vonb sonb 0 0
xdriveonb sonb alc_on_b vdd 0 pin_driver
vpre spre 0 {vdd}
xdrivepre spre pre vdd 0 pin_driver
vpreb spreb 0 0
xdrivepreb spreb pre_b vdd 0 pin_driver
vtrk strk 0 0
xdrivetrk strk trk vdd 0 pin_driver
vtrkb strkb 0 {vdd}
xdrivetrkb strkb trk_b vdd 0 pin_driver

* CORE SIDE
* The input nodes sit at the core's input level behind about the core's input impedance, and the
* shunt gates at vdd less the shunt device's Vsg, through a gate-line resistance.
vinp sinp 0 0.25
rinp sinp inp 25
vinn sinn 0 0.25
rinn sinn inn 25
vshunt sshunt 0 {vdd - 0.66}
rsp sshunt sp 10k
rsn sshunt sn 10k

xdut vdd 0 inp inn sp sn vbn vbp alc_on alc_on_b pre pre_b trk trk_b sial_alc

.control
set num_threads=1
save v(xdut.hold) v(xdut.memtop) v(xdut.memsource) v(xdut.repsource) v(xdut.mirrorsource) v(xdut.sinksource) i(vinp) i(vinn)
* An 8 us power-up left the memory current 3 % short of the plain operating point at tt, and a plain
* operating point fails at slow_cold, so the power-up runs on to 40 us.
optran 1 0 0 5n 40u 4u
op

* Each ratio compares units of one size, so the voltage ratio across them is the current ratio.
let replica = (v(xdut.memtop) - v(xdut.memsource)) / (v(xdut.memtop) - v(xdut.repsource))
echo "replica_ratio = $&replica"
let mirror = v(xdut.sinksource) / v(xdut.mirrorsource)
echo "mirror_ratio = $&mirror"
let hold = v(xdut.hold)
echo "hold_v = $&hold"
let common = (i(vinp) + i(vinn)) / 2 * 1e6
echo "cm_ua = $&common"
.endc
.end
