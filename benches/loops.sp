* SIAL-Front loop gains with the 10 pF photodiode: aux loop broken at gp/gn, shunt loop at sp/sn (Tian)
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param aux_v=0 aux_i=0 shunt_v=0 shunt_i=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc 0

* THE MACRO, WIRED AS SIAL_FRONT WITH BREAK POINTS
xctrl vdd 0 pd trim4 trim3 trim2 trim1 trim0 ready en en_b clamp clamp_b
+ sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 sial_ctrl
xbias vdd 0 en en_b vbn vbp vcg ref ready sial_bias
xaux vdd 0 inp inn ref vbp gpa gna en en_b sial_aux
xcore vdd 0 inp inn gp gn spc snc vbn vbp vcg en en_b clamp clamp_b sial_core
xmirror vdd 0 inp inn sp sn outp outn en en_b sial_mirror
xdac vdd 0 vbp inp inn sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 sial_dac

* INJECTION: v(load side) - v(driver side) and a current into the load side
vinjgp gp gpa dc 0 ac {aux_v}
vinjgn gn gna dc 0 ac {aux_v} 180
iinjgp 0 gp dc 0 ac {aux_i}
iinjgn 0 gn dc 0 ac {aux_i} 180
vinjsp sp spc dc 0 ac {shunt_v}
vinjsn sn snc dc 0 ac {shunt_v} 180
iinjsp 0 sp dc 0 ac {shunt_i}
iinjsn 0 sn dc 0 ac {shunt_i} 180

.control
set num_threads=1

* Every case is a fresh circuit (alterparam and reset) whose operating point comes from powering up, so
* the bias start-up and ready flag act as on silicon; a second op in one circuit lands in a dead state.

* AUX LOOP, DIFFERENTIAL: VOLTAGE THEN CURRENT INJECTION
alterparam aux_v=1
reset
optran 1 0 0 10n 8u 4u
ac dec 40 10k 1g
let tv = -(v(gpa) - v(gna)) / (v(gp) - v(gn))
alterparam aux_v=0
alterparam aux_i=1
reset
optran 1 0 0 10n 8u 4u
ac dec 40 10k 1g
let returned = (i(vinjgp) - i(vinjgn)) / 2
let ti = returned / (1 - returned)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = mag(loop)
let phase = cph(loop) * 180 / pi
meas ac crossing_aux when magnitude = 1 fall=1
meas ac phase_aux find phase at=crossing_aux
meas ac dc_gain_aux find magnitude at=10k
let pm_aux = 180 + phase_aux
let crossing_aux_mhz = crossing_aux / 1e6
echo "pm_aux_deg = $&pm_aux"
echo "crossing_aux_mhz = $&crossing_aux_mhz"
echo "loop_gain_aux_10k = $&dc_gain_aux"

* SHUNT LOOP, DIFFERENTIAL
alterparam aux_i=0
alterparam shunt_v=1
reset
optran 1 0 0 10n 8u 4u
ac dec 40 10k 1g
let tv = -(v(spc) - v(snc)) / (v(sp) - v(sn))
alterparam shunt_v=0
alterparam shunt_i=1
reset
optran 1 0 0 10n 8u 4u
ac dec 40 10k 1g
let returned = (i(vinjsp) - i(vinjsn)) / 2
let ti = returned / (1 - returned)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let magnitude = mag(loop)
let phase = cph(loop) * 180 / pi
meas ac crossing_shunt when magnitude = 1 fall=1
meas ac phase_shunt find phase at=crossing_shunt
meas ac dc_gain_shunt find magnitude at=10k
let pm_shunt = 180 + phase_shunt
let crossing_shunt_mhz = crossing_shunt / 1e6
echo "pm_shunt_deg = $&pm_shunt"
echo "crossing_shunt_mhz = $&crossing_shunt_mhz"
echo "loop_gain_shunt_10k = $&dc_gain_shunt"
.endc
.end
