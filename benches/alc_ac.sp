* SIAL-Front ambient loop: its loop gain dark and at 10 uA, and Zin, bandwidth and peaking in hold
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param ambient=0 led=0 test_dm=0 test_p=0 test_n=0 hold_r=1e15 hold_v=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 {vdd}
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp dc {ambient} pwl(0 {ambient} 1 {ambient})
iled inn inp dc {led} pwl(0 {led} 1 {led}) ac {test_dm}
iacp 0 inp dc 0 ac {test_p}
iacn 0 inn dc 0 ac {test_n}

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

* HELD GATE
* In hold the memory gate keeps the voltage that the ambient phase left on it. The operating point is
* taken while tracking, and the hold cases then pin the gate to that voltage through 100 ohm, which
* also makes it an AC ground as the hold capacitor does. The loop is open there, so the ratio of the
* held and tracking responses, less one, is the ambient loop's gain broken at the memory gate: the
* outputs depend on sp - sn alone, which is what the loop senses.
vhold holdsource 0 dc {hold_v}
rhold holdsource xdut.xalc.hold {hold_r}

.control
set num_threads=1
save i(vlp) i(vln) v(inp) v(inn) v(xdut.xalc.hold)

* Every case is a fresh circuit (alterparam and reset) whose operating point comes from powering up, so
* the bias start-up and ready flag act as on silicon; a second op in one circuit lands in a dead state.
foreach level 0 10u
  if $level = 0
    set lit = dark
  else
    set lit = lit
  end

  * TRACKING
  alterparam ambient=$level
  alterparam led=0
  alterparam test_dm=1
  alterparam hold_r=1e15
  reset
  optran 1 0 0 5n 8u 4u
  op
  let held_gate = v(xdut.xalc.hold)
  set held_value = "$&held_gate"
  echo "hold_{$lit}_v = $held_value"
  reset
  optran 1 0 0 5n 8u 4u
  ac dec 40 1k 100meg
  let tracking = (i(vlp) - i(vln)) / 2
  set trackplot = $curplot

  * HELD, SAME LIGHT: LOOP GAIN
  alterparam hold_r=100
  alterparam hold_v=$held_value
  reset
  optran 1 0 0 5n 8u 4u
  ac dec 40 1k 100meg
  let held = (i(vlp) - i(vln)) / 2
  let loop = held / {$trackplot}.tracking - 1
  let magnitude = mag(loop)
  let phase = cph(loop) * 180 / pi
  meas ac crossing when magnitude = 1 fall=1
  meas ac phase_at find phase at=crossing
  meas ac gain_1k find magnitude at=1k
  let margin = 180 + phase_at
  let crossing_khz = crossing / 1e3
  echo "pm_deg = $&margin"
  echo "pm_{$lit}_deg = $&margin"
  echo "crossing_{$lit}_khz = $&crossing_khz"
  echo "loop_gain_{$lit}_1k = $&gain_1k"
end

* HELD 10 UA WITH 10 UA OF LED: GAIN
alterparam led=10u
reset
optran 1 0 0 5n 8u 4u
ac dec 40 1k 100meg
let response = mag(i(vlp) - i(vln)) / 2
meas ac low find response at=10k
let normalised = response / low
meas ac top max normalised
meas ac bw when normalised = 0.70710678 fall=1
let bw_mhz = bw / 1e6
let peak_db = 20 * log10(top)
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peak_db"
echo "gain_10k = $&low"

* HELD 10 UA WITH 10 UA OF LED: ZIN OF EACH INPUT
alterparam test_dm=0
alterparam test_p=1
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let zin_value = mag(v(inp))
echo "zin_ohm = $&zin_value"
echo "zin_inp_ohm = $&zin_value"
alterparam test_p=0
alterparam test_n=1
reset
optran 1 0 0 5n 8u 4u
ac lin 1 100k 100k
let zin_value = mag(v(inn))
echo "zin_ohm = $&zin_value"
echo "zin_inn_ohm = $&zin_value"
.endc
.end
