* SIAL-Front reference start-up from a 10 us supply ramp, enabled throughout
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/pd_static.sp
.include lib/reference_probe.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0 pd_level=0

vsup vsup 0 pwl(0 0 10u {vdd})

* the next stage ramps with the same supply, so its 0.6 V comes up over the ramp as well
vlp lp 0 pwl(0 0 10u 0.6)
rlp outp lp 10
clp outp 0 1p
vln ln 0 pwl(0 0 10u 0.6)
rln outn ln 10
cln outn 0 1p
rsup vsup vdd 0.5
iph inn inp dc 0

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 sial_front

.control
set num_threads=1
save v(vdd) v(xdut.xbias.rp) v(xdut.xbias.rn) v(sheet) v(squares)
tran 10n 30u 0 20n

* REFERENCE CURRENT AS THE VOLTAGE ACROSS ITS RESISTOR
let across = abs(v(xdut.xbias.rp) - v(xdut.xbias.rn))
meas tran final avg across from=28u to=30u
let error = abs(across - final) / final
meas tran t_settled when error = 0.02 cross=last
let after_ramp = t_settled - 10u
let settle = abs((after_ramp gt 0) * after_ramp * 1e6)
echo "settle_us = $&settle"
let from_start = t_settled * 1e6
echo "settle_from_start_us = $&from_start"
let reference_ua = final / (v(sheet)[0] * v(squares)[0]) * 1e6
echo "reference_ua = $&reference_ua"
.endc
.end
