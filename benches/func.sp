* SIAL-Front whole macro: 0 to 10 uA photocurrent at 100 kHz, output step over input step
.include ../cells/sial_front.sp
.include lib/pin_driver.sp
.include lib/next_stage.sp
.include lib/photodiode.sp
.include lib/pins_static.sp
.include lib/alc_off.sp
.param b4=0 b3=0 b2=0 b1=0 b0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* PD RELEASED AT 1 US, LIGHT FROM 5 US
vpd spd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
xdrivepd spd pd vdd 0 pin_driver
iph inn inp pulse(0 10u 5u 10n 10n 4.99u 10u)

xdut vdd 0 inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track sial_front

* HEADROOM REPLICAS
* Each copies one current source of the signal path: its terminals follow the real device's nodes through
* unity-gain sources, so it sits at the same operating point and loads nothing. The drawn blocks are
* simulated from their layout, where the devices lose their names.
.subckt follower out in
eout out 0 in 0 1
.ends follower
xfib1pd rib1pd xdut.xcore.xp follower
xfib1nd rib1nd xdut.xcore.xn follower
xfvbp rvbp xdut.vbp follower
xrib1p rib1pd rvbp vdd vdd sg13_lv_pmos w=10u l=2u
xrib1n rib1nd rvbp vdd vdd sg13_lv_pmos w=10u l=2u
xfspd rspd xdut.sp follower
xfsnd rsnd xdut.sn follower
xfvcg rvcg xdut.vcg follower
xrm2p rspd rvcg rib1pd vdd sg13_lv_pmos w=12u l=0.5u
xrm2n rsnd rvcg rib1nd vdd sg13_lv_pmos w=12u l=0.5u
xfvbn rvbn xdut.vbn follower
xrsp_sinkp rspd rvbn rsp1 0 sg13_lv_nmos w=5u l=2u
xrsp_sinkp2 rsp1 rvbn rsp2 0 sg13_lv_nmos w=5u l=2u
xrsp_sinkp3 rsp2 0 0 rhigh w=2u l=58u
xrsp_sinkn rsnd rvbn rsn1 0 sg13_lv_nmos w=5u l=2u
xrsp_sinkn2 rsn1 rvbn rsn2 0 sg13_lv_nmos w=5u l=2u
xrsp_sinkn3 rsn2 0 0 rhigh w=2u l=58u
xfinp rinp inp follower
xfinn rinn inn follower
xrin_sinkp rinp rvbn rinsp 0 sg13_lv_nmos w=5.35u l=2u
xrin_sinkp2 rinsp 0 0 rhigh w=2u l=27.1u
xrin_sinkn rinn rvbn rinsn 0 sg13_lv_nmos w=5.35u l=2u
xrin_sinkn2 rinsn 0 0 rhigh w=2u l=27.1u
xrm3p rinp rspd vdd vdd sg13_lv_pmos w=33.3u l=5u ng=3
xrm3n rinn rsnd vdd vdd sg13_lv_pmos w=33.3u l=5u ng=3
xfoutp routp outp follower
xfoutn routn outn follower
xrm4p routn rspd vdd vdd sg13_lv_pmos w=33.97u l=5u ng=3
xrm4n routp rsnd vdd vdd sg13_lv_pmos w=33.97u l=5u ng=3
xfdp rdp xdut.xmirror.dp follower
xfdn rdn xdut.xmirror.dn follower
xrm5p rdp rspd vdd vdd sg13_lv_pmos w=32.63u l=5u ng=3
xrm5n rdn rsnd vdd vdd sg13_lv_pmos w=32.63u l=5u ng=3
xrmirror_inp rdp rdp rsdp 0 sg13_lv_nmos w=11u l=11u
xrmirror_inp2 rsdp 0 0 rhigh w=20u l=2.4u
xrmirror_inn rdn rdn rsdn 0 sg13_lv_nmos w=11u l=11u
xrmirror_inn2 rsdn 0 0 rhigh w=20u l=2.4u
xrmirror_outp routp rdp 0 0 sg13_lv_nmos w=11u l=11u
xrmirror_outn routn rdn 0 0 sg13_lv_nmos w=11u l=11u

.control
set num_threads=1
save v(inp) v(inn) i(vlp) i(vln) i(vsup)
+ @n.xrib1p.nsg13_lv_pmos[vds] @n.xrib1p.nsg13_lv_pmos[vdss] @n.xrib1n.nsg13_lv_pmos[vds] @n.xrib1n.nsg13_lv_pmos[vdss] @n.xrm2p.nsg13_lv_pmos[vds] @n.xrm2p.nsg13_lv_pmos[vdss] @n.xrm2n.nsg13_lv_pmos[vds] @n.xrm2n.nsg13_lv_pmos[vdss] @n.xrsp_sinkp.nsg13_lv_nmos[vds] @n.xrsp_sinkp.nsg13_lv_nmos[vdss] @n.xrsp_sinkn.nsg13_lv_nmos[vds] @n.xrsp_sinkn.nsg13_lv_nmos[vdss] @n.xrin_sinkp.nsg13_lv_nmos[vds] @n.xrin_sinkp.nsg13_lv_nmos[vdss] @n.xrin_sinkn.nsg13_lv_nmos[vds] @n.xrin_sinkn.nsg13_lv_nmos[vdss] @n.xrm3p.nsg13_lv_pmos[vds] @n.xrm3p.nsg13_lv_pmos[vdss] @n.xrm3n.nsg13_lv_pmos[vds] @n.xrm3n.nsg13_lv_pmos[vdss] @n.xrm4p.nsg13_lv_pmos[vds] @n.xrm4p.nsg13_lv_pmos[vdss] @n.xrm4n.nsg13_lv_pmos[vds] @n.xrm4n.nsg13_lv_pmos[vdss] @n.xrm5p.nsg13_lv_pmos[vds] @n.xrm5p.nsg13_lv_pmos[vdss] @n.xrm5n.nsg13_lv_pmos[vds] @n.xrm5n.nsg13_lv_pmos[vdss] @n.xrmirror_inp.nsg13_lv_nmos[vds] @n.xrmirror_inp.nsg13_lv_nmos[vdss] @n.xrmirror_inn.nsg13_lv_nmos[vds] @n.xrmirror_inn.nsg13_lv_nmos[vdss] @n.xrmirror_outp.nsg13_lv_nmos[vds] @n.xrmirror_outp.nsg13_lv_nmos[vdss] @n.xrmirror_outn.nsg13_lv_nmos[vds] @n.xrmirror_outn.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xib1p1.nsg13_lv_pmos[vds] @n.xdut.xcore.xib1p1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xib1n1.nsg13_lv_pmos[vds] @n.xdut.xcore.xib1n1.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xm2p.nsg13_lv_pmos[vds] @n.xdut.xcore.xm2p.nsg13_lv_pmos[vdss] @n.xdut.xcore.xm2n.nsg13_lv_pmos[vds] @n.xdut.xcore.xm2n.nsg13_lv_pmos[vdss]
+ @n.xdut.xcore.xksp1.nsg13_lv_nmos[vds] @n.xdut.xcore.xksp1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xksn1.nsg13_lv_nmos[vds] @n.xdut.xcore.xksn1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xkip1.nsg13_lv_nmos[vds] @n.xdut.xcore.xkip1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xkin1.nsg13_lv_nmos[vds] @n.xdut.xcore.xkin1.nsg13_lv_nmos[vdss]
+ @n.xdut.xmirror.xm3p1.nsg13_lv_pmos[vds] @n.xdut.xmirror.xm3p1.nsg13_lv_pmos[vdss] @n.xdut.xmirror.xm3n1.nsg13_lv_pmos[vds] @n.xdut.xmirror.xm3n1.nsg13_lv_pmos[vdss]
+ @n.xdut.xmirror.xm4p.nsg13_lv_pmos[vds] @n.xdut.xmirror.xm4p.nsg13_lv_pmos[vdss] @n.xdut.xmirror.xm4n.nsg13_lv_pmos[vds] @n.xdut.xmirror.xm4n.nsg13_lv_pmos[vdss]
+ @n.xdut.xmirror.xm5p.nsg13_lv_pmos[vds] @n.xdut.xmirror.xm5p.nsg13_lv_pmos[vdss] @n.xdut.xmirror.xm5n.nsg13_lv_pmos[vds] @n.xdut.xmirror.xm5n.nsg13_lv_pmos[vdss]
+ @n.xdut.xmirror.xdp.nsg13_lv_nmos[vds] @n.xdut.xmirror.xdp.nsg13_lv_nmos[vdss] @n.xdut.xmirror.xdn.nsg13_lv_nmos[vds] @n.xdut.xmirror.xdn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmirror.xop.nsg13_lv_nmos[vds] @n.xdut.xmirror.xop.nsg13_lv_nmos[vdss] @n.xdut.xmirror.xon.nsg13_lv_nmos[vds] @n.xdut.xmirror.xon.nsg13_lv_nmos[vdss]
tran 5n 35u 0 20n

let iout = i(vlp) - i(vln)
let iin = 2 * 10u

* PLATEAUS, LAST 1.5 US OF EACH HALF PERIOD
meas tran high2 avg iout from=18.5u to=20u
meas tran low2 avg iout from=23.5u to=25u
meas tran high3 avg iout from=28.5u to=30u
meas tran low3 avg iout from=33.5u to=35u
meas tran peak3 max iout from=25u to=30u
meas tran dark avg iout from=3.5u to=5u
let dark_na = dark * 1e9
let step = (high2 + high3 - low2 - low3) / 2
let gain_value = step / iin
let overshoot_value = 100 * (peak3 - high3) / (high3 - low3)
echo "gain = $&gain_value"
echo "overshoot_pct = $&overshoot_value"
echo "dark_offset_na = $&dark_na"

* OPERATING POINT WITH 10 UA OF LIGHT
* Each current source prints its Vds (Vsd) against the saturation voltage (PSP vdss) of its replica
* below, on the side where the ratio is lower. inp is lit, so M3p carries its least current.
let ib1_ratio_p = @n.xrib1p.nsg13_lv_pmos[vds] / @n.xrib1p.nsg13_lv_pmos[vdss]
let ib1_ratio_n = @n.xrib1n.nsg13_lv_pmos[vds] / @n.xrib1n.nsg13_lv_pmos[vdss]
meas tran ib1_ratio_lit_p avg ib1_ratio_p from=28.5u to=30u
meas tran ib1_ratio_lit_n avg ib1_ratio_n from=28.5u to=30u
let ib1_vds_ratio = (ib1_ratio_lit_p + ib1_ratio_lit_n - abs(ib1_ratio_lit_p - ib1_ratio_lit_n)) / 2
echo "ib1_vds_ratio = $&ib1_vds_ratio"

let m2_ratio_p = @n.xrm2p.nsg13_lv_pmos[vds] / @n.xrm2p.nsg13_lv_pmos[vdss]
let m2_ratio_n = @n.xrm2n.nsg13_lv_pmos[vds] / @n.xrm2n.nsg13_lv_pmos[vdss]
meas tran m2_ratio_lit_p avg m2_ratio_p from=28.5u to=30u
meas tran m2_ratio_lit_n avg m2_ratio_n from=28.5u to=30u
let m2_vds_ratio = (m2_ratio_lit_p + m2_ratio_lit_n - abs(m2_ratio_lit_p - m2_ratio_lit_n)) / 2
echo "m2_vds_ratio = $&m2_vds_ratio"

let sp_sink_ratio_p = @n.xrsp_sinkp.nsg13_lv_nmos[vds] / @n.xrsp_sinkp.nsg13_lv_nmos[vdss]
let sp_sink_ratio_n = @n.xrsp_sinkn.nsg13_lv_nmos[vds] / @n.xrsp_sinkn.nsg13_lv_nmos[vdss]
meas tran sp_sink_ratio_lit_p avg sp_sink_ratio_p from=28.5u to=30u
meas tran sp_sink_ratio_lit_n avg sp_sink_ratio_n from=28.5u to=30u
let sp_sink_vds_ratio = (sp_sink_ratio_lit_p + sp_sink_ratio_lit_n - abs(sp_sink_ratio_lit_p - sp_sink_ratio_lit_n)) / 2
echo "sp_sink_vds_ratio = $&sp_sink_vds_ratio"

let in_sink_ratio_p = @n.xrin_sinkp.nsg13_lv_nmos[vds] / @n.xrin_sinkp.nsg13_lv_nmos[vdss]
let in_sink_ratio_n = @n.xrin_sinkn.nsg13_lv_nmos[vds] / @n.xrin_sinkn.nsg13_lv_nmos[vdss]
meas tran in_sink_ratio_lit_p avg in_sink_ratio_p from=28.5u to=30u
meas tran in_sink_ratio_lit_n avg in_sink_ratio_n from=28.5u to=30u
let in_sink_vds_ratio = (in_sink_ratio_lit_p + in_sink_ratio_lit_n - abs(in_sink_ratio_lit_p - in_sink_ratio_lit_n)) / 2
echo "in_sink_vds_ratio = $&in_sink_vds_ratio"

let m3_ratio_p = @n.xrm3p.nsg13_lv_pmos[vds] / @n.xrm3p.nsg13_lv_pmos[vdss]
let m3_ratio_n = @n.xrm3n.nsg13_lv_pmos[vds] / @n.xrm3n.nsg13_lv_pmos[vdss]
meas tran m3_ratio_lit_p avg m3_ratio_p from=28.5u to=30u
meas tran m3_ratio_lit_n avg m3_ratio_n from=28.5u to=30u
let m3_vds_ratio = (m3_ratio_lit_p + m3_ratio_lit_n - abs(m3_ratio_lit_p - m3_ratio_lit_n)) / 2
echo "m3_vds_ratio = $&m3_vds_ratio"

let m4_ratio_p = @n.xrm4p.nsg13_lv_pmos[vds] / @n.xrm4p.nsg13_lv_pmos[vdss]
let m4_ratio_n = @n.xrm4n.nsg13_lv_pmos[vds] / @n.xrm4n.nsg13_lv_pmos[vdss]
meas tran m4_ratio_lit_p avg m4_ratio_p from=28.5u to=30u
meas tran m4_ratio_lit_n avg m4_ratio_n from=28.5u to=30u
let m4_vds_ratio = (m4_ratio_lit_p + m4_ratio_lit_n - abs(m4_ratio_lit_p - m4_ratio_lit_n)) / 2
echo "m4_vds_ratio = $&m4_vds_ratio"

let m5_ratio_p = @n.xrm5p.nsg13_lv_pmos[vds] / @n.xrm5p.nsg13_lv_pmos[vdss]
let m5_ratio_n = @n.xrm5n.nsg13_lv_pmos[vds] / @n.xrm5n.nsg13_lv_pmos[vdss]
meas tran m5_ratio_lit_p avg m5_ratio_p from=28.5u to=30u
meas tran m5_ratio_lit_n avg m5_ratio_n from=28.5u to=30u
let m5_vds_ratio = (m5_ratio_lit_p + m5_ratio_lit_n - abs(m5_ratio_lit_p - m5_ratio_lit_n)) / 2
echo "m5_vds_ratio = $&m5_vds_ratio"

let mirror_in_ratio_p = @n.xrmirror_inp.nsg13_lv_nmos[vds] / @n.xrmirror_inp.nsg13_lv_nmos[vdss]
let mirror_in_ratio_n = @n.xrmirror_inn.nsg13_lv_nmos[vds] / @n.xrmirror_inn.nsg13_lv_nmos[vdss]
meas tran mirror_in_ratio_lit_p avg mirror_in_ratio_p from=28.5u to=30u
meas tran mirror_in_ratio_lit_n avg mirror_in_ratio_n from=28.5u to=30u
let mirror_in_vds_ratio = (mirror_in_ratio_lit_p + mirror_in_ratio_lit_n - abs(mirror_in_ratio_lit_p - mirror_in_ratio_lit_n)) / 2
echo "mirror_in_vds_ratio = $&mirror_in_vds_ratio"

let mirror_out_ratio_p = @n.xrmirror_outp.nsg13_lv_nmos[vds] / @n.xrmirror_outp.nsg13_lv_nmos[vdss]
let mirror_out_ratio_n = @n.xrmirror_outn.nsg13_lv_nmos[vds] / @n.xrmirror_outn.nsg13_lv_nmos[vdss]
meas tran mirror_out_ratio_lit_p avg mirror_out_ratio_p from=28.5u to=30u
meas tran mirror_out_ratio_lit_n avg mirror_out_ratio_n from=28.5u to=30u
let mirror_out_vds_ratio = (mirror_out_ratio_lit_p + mirror_out_ratio_lit_n - abs(mirror_out_ratio_lit_p - mirror_out_ratio_lit_n)) / 2
echo "mirror_out_vds_ratio = $&mirror_out_vds_ratio"

* DARK
meas tran m5_vsd_dark avg @n.xrm5p.nsg13_lv_pmos[vds] from=33.5u to=35u
meas tran m5_ratio_dark avg m5_ratio_p from=33.5u to=35u
meas tran vinp_lit avg v(inp) from=28.5u to=30u
meas tran vinp_dark avg v(inp) from=33.5u to=35u

meas tran idd avg i(vsup) from=33.5u to=35u
let idd_ua = -idd * 1e6
echo "supply_ua = $&idd_ua"
.endc
.end
