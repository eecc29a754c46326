* SIAL-Front input-referred photocurrent noise from 1 kHz to 10 MHz
.include ../cells/sial_front.sp
.include ../benches/lib/pin_driver.sp
.include ../benches/lib/next_stage.sp
.include ../benches/lib/photodiode.sp
.include ../benches/lib/pins_static.sp
.include ../benches/lib/alc_off.sp
.include ../benches/lib/pd_static.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
iph inn inp dc 0 ac 1

* noiseless sense of i(vlp) - i(vln), 1 V per mA
hsenseplus half 0 vlp 1k
hsenseminus sense half vln -1k

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

optran 1 0 0 5n 8u 4u
noise v(sense) iph dec 10 1k 10meg
setplot noise1
let in_pa = inoise_spectrum * 1e12
wrdata noise_spectrum.txt in_pa
let points = length(in_pa)
echo "noise_points = $&points"
.endc
.end
