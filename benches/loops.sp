* SIAL-Front loop gains with the 10 pF photodiode, differential and common mode, dark and lit (Tian)
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param light=0 pol=180 aux_v=0 aux_i=0 shunt_v=0 shunt_i=0 cmfb_v=0 cmfb_i=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc {light} pwl(0 {light} 1 {light})

* THE MACRO, WIRED AS SIAL_FRONT WITH BREAK POINTS
xctrl vdd 0 pd trim4 trim3 trim2 trim1 trim0 ready alc_en alc_track en en_b clamp clamp_b
+ sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 alc_on alc_on_b pre pre_b trk trk_b sial_ctrl
xbias vdd 0 en en_b vbn vbp vcg ref ready sial_bias
xaux vdd 0 inp inn ref vbp gpa gna cms cmg en en_b sial_aux
xcore vdd 0 inp inn gp gn spc snc vbn vbp vcg en en_b clamp clamp_b sial_core
xmirror vdd 0 inp inn sp sn outp outn en en_b sial_mirror
xdac vdd 0 vbp outp outn sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 sial_dac
xalc vdd 0 inp inn sp sn vbn vbp alc_on alc_on_b pre pre_b trk trk_b sial_alc

* INJECTION
* Each pair is v(load side) - v(driver side) and a current into the load side. The n side
* takes phase pol: 180 for the differential loops, 0 for the common-mode ones.
vinjgp gp gpa dc 0 ac {aux_v}
vinjgn gn gna dc 0 ac {aux_v} {pol}
iinjgp 0 gp dc 0 ac {aux_i}
iinjgn 0 gn dc 0 ac {aux_i} {pol}
vinjsp sp spc dc 0 ac {shunt_v}
vinjsn sn snc dc 0 ac {shunt_v} {pol}
iinjsp 0 sp dc 0 ac {shunt_i}
iinjsn 0 sn dc 0 ac {shunt_i} {pol}
vinjcm cmg cms dc 0 ac {cmfb_v}
iinjcm 0 cmg dc 0 ac {cmfb_i}

.control
set num_threads=1

* Every case is a fresh circuit (alterparam and reset) whose operating point comes from powering up, so
* the bias start-up and ready flag act as on silicon; a second op in one circuit lands in a dead state.
* The loop gain is (Tv Ti - 1) / (Tv + Ti + 2) from a voltage and a current injection. Each margin is
* printed under the row's figure name and under its own name, with its crossing frequency.

foreach lightlevel 0 10u
  if $lightlevel = 0
    set lit = dark
  else
    set lit = lit
  end
  alterparam light=$lightlevel

  foreach polarity 180 0
    alterparam pol=$polarity
    if $polarity = 180
      set mode = dm
      let sgn = -1
    else
      set mode = cm
      let sgn = 1
    end

    * AUX LOOP, BROKEN AT GP AND GN
    alterparam aux_v=1
    reset
    optran 1 0 0 5n 8u 4u
    ac dec 40 10k 1g
    let tv = -(v(gpa) + sgn * v(gna)) / (v(gp) + sgn * v(gn))
    set vplot = $curplot
    alterparam aux_v=0
    alterparam aux_i=1
    reset
    optran 1 0 0 5n 8u 4u
    ac dec 40 10k 1g
    let returned = (i(vinjgp) + sgn * i(vinjgn)) / 2
    let ti = returned / (1 - returned)
    let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let magnitude = mag(loop)
    let phase = cph(loop) * 180 / pi
    meas ac crossing when magnitude = 1 fall=1
    meas ac phase_at find phase at=crossing
    meas ac gain_10k find magnitude at=10k
    let margin = 180 + phase_at
    let crossing_mhz = crossing / 1e6
    echo "pm_aux_deg = $&margin"
    echo "pm_aux_{$mode}_{$lit}_deg = $&margin"
    echo "crossing_aux_{$mode}_{$lit}_mhz = $&crossing_mhz"
    echo "loop_gain_aux_{$mode}_{$lit}_10k = $&gain_10k"
    alterparam aux_i=0

    * SHUNT LOOP, BROKEN AT SP AND SN
    alterparam shunt_v=1
    reset
    optran 1 0 0 5n 8u 4u
    ac dec 40 10k 1g
    let tv = -(v(spc) + sgn * v(snc)) / (v(sp) + sgn * v(sn))
    set vplot = $curplot
    alterparam shunt_v=0
    alterparam shunt_i=1
    reset
    optran 1 0 0 5n 8u 4u
    ac dec 40 10k 1g
    let returned = (i(vinjsp) + sgn * i(vinjsn)) / 2
    let ti = returned / (1 - returned)
    let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let magnitude = mag(loop)
    let phase = cph(loop) * 180 / pi
    meas ac crossing when magnitude = 1 fall=1
    meas ac phase_at find phase at=crossing
    meas ac gain_10k find magnitude at=10k
    let margin = 180 + phase_at
    let crossing_mhz = crossing / 1e6
    echo "pm_shunt_deg = $&margin"
    echo "pm_shunt_{$mode}_{$lit}_deg = $&margin"
    echo "crossing_shunt_{$mode}_{$lit}_mhz = $&crossing_mhz"
    echo "loop_gain_shunt_{$mode}_{$lit}_10k = $&gain_10k"
    alterparam shunt_i=0
  end

  * AUX AMPLIFIER CMFB LOOP, BROKEN BETWEEN CMS AND CMG
  alterparam cmfb_v=1
  reset
  optran 1 0 0 5n 8u 4u
  ac dec 40 10k 1g
  let tv = -v(cms) / v(cmg)
  set vplot = $curplot
  alterparam cmfb_v=0
  alterparam cmfb_i=1
  reset
  optran 1 0 0 5n 8u 4u
  ac dec 40 10k 1g
  let returned = i(vinjcm)
  let ti = returned / (1 - returned)
  let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let magnitude = mag(loop)
  let phase = cph(loop) * 180 / pi
  let peak_db = 20 * log10(vecmax(magnitude))
  meas ac gain_10k find magnitude at=10k
  echo "cmfb_peak_loop_gain_{$lit}_db = $&peak_db"
  echo "loop_gain_cmfb_{$lit}_10k = $&gain_10k"

  * Inside the macro the aux loop holds gp and gn in common mode, so this loop may stay below unity gain
  * at every frequency. It then has no crossing and no phase margin, and its peak gain is the figure.
  if peak_db >= 0
    meas ac crossing when magnitude = 1 fall=1
    meas ac phase_at find phase at=crossing
    let margin = 180 + phase_at
    let crossing_mhz = crossing / 1e6
    echo "pm_aux_deg = $&margin"
    echo "pm_cmfb_{$lit}_deg = $&margin"
    echo "crossing_cmfb_{$lit}_mhz = $&crossing_mhz"
  end
  alterparam cmfb_i=0
end
.endc
.end
