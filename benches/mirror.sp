* sial_mirror alone: differential output current over differential M3 current, outputs held at 0.6 V
.include ../cells/sial_mirror.sp
.param split=0 shunt=32u

vsup vdd 0 {vdd}
vop outp 0 0.6
von outn 0 0.6

* Each shunt device's drain is held at 0.25 V by a bench loop on its gate, so the current it gives is the
* bench's sink current exactly.
isp inp 0 dc {shunt + split}
isn inn 0 dc {shunt - split}
bsp sp 0 v = max(0, min({vdd}, {vdd} - 0.7 + 100 * (v(inp) - 0.25)))
bsn sn 0 v = max(0, min({vdd}, {vdd} - 0.7 + 100 * (v(inn) - 0.25)))
.nodeset v(inp)=0.25 v(inn)=0.25 v(sp)=0.5 v(sn)=0.5

xdut vdd 0 inp inn sp sn outp outn vdd 0 sial_mirror

.control
set num_threads=1
alterparam split=5u
reset
op
let out_high = i(vop) - i(von)
alterparam split=-5u
reset
op
let out_low = i(vop) - i(von)
let ratio_value = -(op1.out_high - out_low) / 20u
echo "ratio = $&ratio_value"
let vsd_m5 = {vdd} - v(xdut.dp)
echo "m5_vsd_v = $&vsd_m5"
.endc
.end
