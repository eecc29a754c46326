* SIAL-Front differential current gain, 10 pF photodiode, dark and with 10 uA of photocurrent
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0
.param light=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc {light} pwl(0 {light} 1 {light}) ac 1

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1

* Every case is a fresh circuit (alterparam and reset) whose operating point comes from powering up, so
* the bias start-up and ready flag act as on silicon; a second op in one circuit lands in a dead state.
save i(vlp) i(vln)

* DARK
optran 1 0 0 5n 8u 4u
ac dec 40 10k 100meg
let response = mag(i(vlp) - i(vln)) / 2
meas ac low find response at=10k
let normalised = response / low
meas ac top max normalised
meas ac bw_dark when normalised = 0.70710678 fall=1
let bw_dark_mhz = bw_dark / 1e6
let peak_dark_db = 20 * log10(top)
echo "bw_mhz = $&bw_dark_mhz"
echo "peaking_db = $&peak_dark_db"
echo "gain_10k = $&low"

* 10 UA OF PHOTOCURRENT
alterparam light=10u
reset
optran 1 0 0 5n 8u 4u
ac dec 40 10k 100meg
let response = mag(i(vlp) - i(vln)) / 2
meas ac low_lit find response at=10k
let normalised = response / low_lit
meas ac top_lit max normalised
meas ac bw_lit when normalised = 0.70710678 fall=1
let bw_lit_mhz = bw_lit / 1e6
let peak_lit_db = 20 * log10(top_lit)

echo "bw_mhz = $&bw_lit_mhz"
echo "peaking_db = $&peak_lit_db"
.endc
.end
