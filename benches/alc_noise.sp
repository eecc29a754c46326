* SIAL-Front ambient loop: sampled noise frozen into a hold, estimated from .noise of the tracking loop and kT/C
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param hold_r=1e15 hold_v=0 hold_ac=0 ambient_ac=1

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
valcen salcen 0 {vdd}
xdrivealcen salcen alc_en vdd 0 pin_driver
vtrack strack 0 {vdd}
xdrivetrack strack alc_track vdd 0 pin_driver
iambient inn inp dc 10u pwl(0 10u 1 10u) ac {ambient_ac}

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

* DIE TEMPERATURE FOR KT/C
btemp celsius 0 v=temper

* HELD GATE, AS IN THE ALC_AC BENCH
vhold holdsource 0 dc {hold_v} ac {hold_ac}
rhold holdsource xdut.xalc.hold {hold_r}

.control
set num_threads=1

* The loop tracks every noise inside its bandwidth, and the hold freezes the memory gate's noise as it was.
* Its variance is the .noise of the hold node while tracking, at the largest memory current (10 uA held),
* summed in power with kT/C of the 5 pF hold capacitor. The held gate's noise reaches the output through the
* memory source and the mirrored sink, which the second run measures at 1 kHz. This is an estimate: ngspice
* has no periodic noise analysis.

* TRACKING
optran 1 0 0 5n 8u 4u
noise v(xdut.xalc.hold) iambient dec 20 10 10meg
setplot noise2
let gate_uv_value = onoise_total * 1e6
set gate_uv = "$&gate_uv_value"
echo "gate_noise_uv = $gate_uv"
reset
optran 1 0 0 5n 8u 4u
op
let held_gate = v(xdut.xalc.hold)
set held_value = "$&held_gate"
let kelvin_value = v(celsius) + 273.15
set kelvin = "$&kelvin_value"

* MEMORY GATE TO OUTPUT
alterparam hold_r=100
alterparam hold_v=$held_value
alterparam hold_ac=1
alterparam ambient_ac=0
reset
optran 1 0 0 5n 8u 4u
ac lin 1 1k 1k
let to_output = mag(i(vlp) - i(vln))
let to_output_us = to_output * 1e6
echo "gate_to_output_us = $&to_output_us"

* FROZEN ERROR, INPUT-REFERRED
* The output carries 2 I for an input current I.
let ktc = 1.380649e-23 * $kelvin / 5e-12
let frozen = to_output * sqrt($gate_uv * $gate_uv * 1e-12 + ktc) / 2
let frozen_na = frozen * 1e9
let ktc_share_na = to_output * sqrt(ktc) / 2 * 1e9
echo "ktc_na = $&ktc_share_na"
echo "sampled_noise_na = $&frozen_na"
.endc
.end
