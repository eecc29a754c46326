* SIAL-Front input-referred photocurrent noise at 100 kHz
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.include lib/pd_static.sp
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

* the operating point comes from powering up, so the bias start-up and ready flag act as on silicon
optran 1 0 0 5n 8u 4u
noise v(sense) iph lin 1 100k 100k
setplot noise1
let in_pa_value = inoise_spectrum * 1e12
echo "in_pa = $&in_pa_value"
.endc
.end
