.subckt sial_front vdd vss inp inn outp outn pd trim4 trim3 trim2 trim1 trim0 alc_en alc_track

xctrl vdd vss pd trim4 trim3 trim2 trim1 trim0 ready alc_en alc_track en en_b clamp clamp_b
+ sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 alc_on alc_on_b pre pre_b trk trk_b sial_ctrl

xbias vdd vss en en_b vbn vbp vcg ref ready sial_bias

xaux vdd vss inp inn ref vbp gp gn cm cm en en_b sial_aux

xcore vdd vss inp inn gp gn sp sn vbn vbp vcg en en_b clamp clamp_b sial_core

xmirror vdd vss inp inn sp sn outp outn en en_b sial_mirror

xdac vdd vss vbp outp outn sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 sial_dac

xalc vdd vss inp inn sp sn vbn vbp alc_on alc_on_b pre pre_b trk trk_b sial_alc

.ends sial_front
