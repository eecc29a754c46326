.subckt sial_alc vdd vss inp inn sp sn vbn vbp alc_on alc_on_b pre pre_b trk trk_b

* MEMORY SOURCE AT INN
* Eight fingers on eight Rm units of about 82 kOhm, so that the memory gm stays within about 2.3
* times over Is = 2.5 uA to Is + 10 uA at every corner and hold stays above 0.38 V at slow_cold.
xmemsw memtop alc_on_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; 1.5 mV at 14 uA, cuts the memory leakage when off
xmem inn hold memsource vdd sg13_lv_pmos w=96u l=2u ng=8 ; 12u fingers, moderate inversion at 12.5 uA
xrmem1 memtop memsource vss rhigh w=1u l=60u ; Rm unit
xrmem2 memtop memsource vss rhigh w=1u l=60u ; Rm unit
xrmem3 memtop memsource vss rhigh w=1u l=60u ; Rm unit
xrmem4 memtop memsource vss rhigh w=1u l=60u ; Rm unit
xrmem5 memtop memsource vss rhigh w=1u l=60u ; Rm unit
xrmem6 memtop memsource vss rhigh w=1u l=60u ; Rm unit
xrmem7 memtop memsource vss rhigh w=1u l=60u ; Rm unit
xrmem8 memtop memsource vss rhigh w=1u l=60u ; Rm unit

* REPLICA AND MIRRORED SINK AT INP
* The mirror is long and degenerated because its diode sits near 0.4 V while xsink sits at 0.25 V.
xrep mirror hold repsource vdd sg13_lv_pmos w=12u l=2u ; one memory finger, 1:8
xrrep memtop repsource vss rhigh w=1u l=60u ; Rm unit
xmirror mirror mirror mirrorsource vss sg13_lv_nmos w=10u l=4u ; 0.3 to 1.6 uA, long for output resistance
xrmirror mirrorsource vss vss rhigh w=1u l=40u ; 85 mV at 1.6 uA
xsink inp mirror sinksource vss sg13_lv_nmos w=80u l=4u ng=8 ; eight mirror units, sinks Is + Ia
xrsink1 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xrsink2 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xrsink3 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xrsink4 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xrsink5 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xrsink6 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xrsink7 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xrsink8 sinksource vss vss rhigh w=1u l=40u ; mirror degeneration unit
xmirroroff mirror alc_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch

* FIXED SOURCE AT INP
xfixsw fixtop alc_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch
xfixpt fixmid vbp fixtop vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xfixp inp vbp fixmid vdd sg13_lv_pmos w=10u l=2u ; vbp unit, two in series for Is

* FIXED SINK AT INN
xfixn inn vbn fixn1 vss sg13_lv_nmos w=5u l=2u ; vbn unit, two in series for Is
xfixnb fixn1 vbn fixn2 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrfixn1 fixn2 fixnres vss rhigh w=2u l=29u ; degeneration unit
xrfixn2 fixnres fixnoff vss rhigh w=2u l=29u ; degeneration unit
xfixnsw fixnoff alc_on vss vss sg13_lv_nmos w=1u l=0.13u ; switch

* SENSE STAGE
xtailsw tailtop alc_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch
xtail1 tail1 vbp tailtop vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xtail2 tail2 vbp tail1 vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xtail3 tail3 vbp tail2 vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xtail4 tail vbp tail3 vdd sg13_lv_pmos w=10u l=2u ; vbp unit, four in series, 1.25 uA
xsensep diodep sp tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 ; 100 um2, weak inversion at 0.63 uA
xsensen dioden sn tail vdd sg13_lv_pmos w=40u l=2.5u ng=4 ; matches xsensep
xloadp diodep diodep vss vss sg13_lv_nmos w=10u l=10u ; 100 um2 for offset
xloadn dioden dioden vss vss sg13_lv_nmos w=10u l=10u ; matches xloadp
xloadpoff diodep alc_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xloadnoff dioden alc_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xcwtail tail vss cparasitic c=58f ; wiring of the drawn block

* SENSE STAGE OUTPUT
* The output sits at the trip voltage of the hold stage, near vdd - 0.45 V and above the pair's source,
* so the pair's currents are folded to a PMOS mirror.
xoutn sense diodep vss vss sg13_lv_nmos w=10u l=10u ; copy of xloadp, long for its higher Vds
xcopyn pdiode dioden vss vss sg13_lv_nmos w=10u l=10u ; copy of xloadn
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=10u l=5u ; 50 um2, weak inversion at 0.63 uA
xpout sense pdiode vdd vdd sg13_lv_pmos w=10u l=5u ; matches xpdiode
xpdiodeoff pdiode alc_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; switch

* HOLD STAGE
* The input device is small because its gate leakage lands on the floating trip node. A 128 um2 PMOS
* there leaked 24 pA at fast_hot, and a 4 um2 NMOS 19 pA; a PMOS leaks far less per area.
* The sink must exceed what the sense stage pushes through the hold capacitor, or hold cannot slew
* down when the ambient steps up.
xstage hold trip vdd vdd sg13_lv_pmos w=4u l=1u ; 4 um2, gm near 25 uS at 1.67 uA
xdrive1 hold vbn drive1 vss sg13_lv_nmos w=5u l=2u ; vbn unit, three in series, 1.67 uA
xdrive2 drive1 vbn drive2 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xdrive3 drive2 vbn drive3 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrdrive1 drive3 driveres1 vss rhigh w=2u l=29u ; degeneration unit
xrdrive2 driveres1 driveres2 vss rhigh w=2u l=29u ; degeneration unit
xrdrive3 driveres2 driveoff vss rhigh w=2u l=29u ; degeneration unit
xdriveoff driveoff alc_on vss vss sg13_lv_nmos w=1u l=0.13u ; switch
xzero trip holdtop vss rhigh w=1u l=60u ; about 85 kOhm, the zero that keeps 70 degrees at fast_hot with 10 uA
xchold holdtop hold cap_cmim w=58u l=58u ; 5 pF
xcwhold hold vss cparasitic c=158f ; wiring of the drawn block
xcwtrip trip vss cparasitic c=99f ; wiring of the drawn block

* TRIP LEVEL
xtripref tripref tripref vdd vdd sg13_lv_pmos w=0.75u l=1u ; xstage at its current density
xtripsink1 tripref vbn tripsink1 vss sg13_lv_nmos w=5u l=2u ; vbn unit, sixteen in series, 0.31 uA
xtripsink2 tripsink1 vbn tripsink2 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink3 tripsink2 vbn tripsink3 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink4 tripsink3 vbn tripsink4 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink5 tripsink4 vbn tripsink5 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink6 tripsink5 vbn tripsink6 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink7 tripsink6 vbn tripsink7 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink8 tripsink7 vbn tripsink8 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink9 tripsink8 vbn tripsink9 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink10 tripsink9 vbn tripsink10 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink11 tripsink10 vbn tripsink11 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink12 tripsink11 vbn tripsink12 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink13 tripsink12 vbn tripsink13 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink14 tripsink13 vbn tripsink14 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink15 tripsink14 vbn tripsink15 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xtripsink16 tripsink15 vbn tripsink16 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrtripsink1 tripsink16 tripsinkres1 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink2 tripsinkres1 tripsinkres2 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink3 tripsinkres2 tripsinkres3 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink4 tripsinkres3 tripsinkres4 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink5 tripsinkres4 tripsinkres5 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink6 tripsinkres5 tripsinkres6 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink7 tripsinkres6 tripsinkres7 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink8 tripsinkres7 tripsinkres8 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink9 tripsinkres8 tripsinkres9 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink10 tripsinkres9 tripsinkres10 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink11 tripsinkres10 tripsinkres11 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink12 tripsinkres11 tripsinkres12 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink13 tripsinkres12 tripsinkres13 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink14 tripsinkres13 tripsinkres14 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink15 tripsinkres14 tripsinkres15 vss rhigh w=2u l=29u ; degeneration unit
xrtripsink16 tripsinkres15 tripsinkoff vss rhigh w=2u l=29u ; degeneration unit
xtripsinksw tripsinkoff alc_on vss vss sg13_lv_nmos w=1u l=0.13u ; switch

* MEMORY GATE LEVEL
* Needed only while precharging.
xlevel level level levelsource vdd sg13_lv_pmos w=12u l=2u ; one memory finger at Is/8
xrlevel vdd levelsource vss rhigh w=1u l=60u ; Rm unit
xlevel1 level vbn level1 vss sg13_lv_nmos w=5u l=2u ; vbn unit, sixteen in series, Is/8
xlevel2 level1 vbn level2 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel3 level2 vbn level3 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel4 level3 vbn level4 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel5 level4 vbn level5 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel6 level5 vbn level6 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel7 level6 vbn level7 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel8 level7 vbn level8 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel9 level8 vbn level9 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel10 level9 vbn level10 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel11 level10 vbn level11 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel12 level11 vbn level12 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel13 level12 vbn level13 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel14 level13 vbn level14 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel15 level14 vbn level15 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xlevel16 level15 vbn level16 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrlevel1 level16 levelres1 vss rhigh w=2u l=29u ; degeneration unit
xrlevel2 levelres1 levelres2 vss rhigh w=2u l=29u ; degeneration unit
xrlevel3 levelres2 levelres3 vss rhigh w=2u l=29u ; degeneration unit
xrlevel4 levelres3 levelres4 vss rhigh w=2u l=29u ; degeneration unit
xrlevel5 levelres4 levelres5 vss rhigh w=2u l=29u ; degeneration unit
xrlevel6 levelres5 levelres6 vss rhigh w=2u l=29u ; degeneration unit
xrlevel7 levelres6 levelres7 vss rhigh w=2u l=29u ; degeneration unit
xrlevel8 levelres7 levelres8 vss rhigh w=2u l=29u ; degeneration unit
xrlevel9 levelres8 levelres9 vss rhigh w=2u l=29u ; degeneration unit
xrlevel10 levelres9 levelres10 vss rhigh w=2u l=29u ; degeneration unit
xrlevel11 levelres10 levelres11 vss rhigh w=2u l=29u ; degeneration unit
xrlevel12 levelres11 levelres12 vss rhigh w=2u l=29u ; degeneration unit
xrlevel13 levelres12 levelres13 vss rhigh w=2u l=29u ; degeneration unit
xrlevel14 levelres13 levelres14 vss rhigh w=2u l=29u ; degeneration unit
xrlevel15 levelres14 levelres15 vss rhigh w=2u l=29u ; degeneration unit
xrlevel16 levelres15 leveloff vss rhigh w=2u l=29u ; degeneration unit
xleveloffsw leveloff pre vss vss sg13_lv_nmos w=1u l=0.13u ; switch

* SAMPLING T-SWITCH
* In hold the middle node sits on tripref, so the inner switch holds millivolts across it. Dummies were
* left out because at fast_hot a dummy that is on leaks 2 to 3 pA through its gate into trip.
xsampon1 sense trk sampmid vss sg13_lv_nmos w=1u l=0.13u ; outer switch
xsampop1 sense trk_b sampmid vdd sg13_lv_pmos w=1u l=0.13u ; outer switch
xsampon2 sampmid trk trip vss sg13_lv_nmos w=0.5u l=0.13u ; inner switch
xsampop2 sampmid trk_b trip vdd sg13_lv_pmos w=0.5u l=0.13u ; inner switch
xsamptn sampmid trk_b tripref vss sg13_lv_nmos w=0.5u l=0.13u ; tie in hold
xsamptp sampmid trk tripref vdd sg13_lv_pmos w=0.5u l=0.13u ; tie in hold

* PRECHARGE
* hold is put on the memory gate level and trip on its own level, so the hold capacitor starts with the
* voltage that tracking at Is leaves on it.
xprehn hold pre level vss sg13_lv_nmos w=1u l=0.13u ; switch
xprehp hold pre_b level vdd sg13_lv_pmos w=1u l=0.13u ; switch
xpretn trip pre tripref vss sg13_lv_nmos w=0.5u l=0.13u ; switch, millivolts across it in hold
xpretp trip pre_b tripref vdd sg13_lv_pmos w=0.5u l=0.13u ; switch

* OFF STATE
* The pull-up on trip is a T as well, because trip floats in hold.
xholdoff hold alc_on vdd vdd sg13_lv_pmos w=0.5u l=4u ; long, leaks into the driven hold node only
xtripoff1 tripmid alc_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; outer pull-up
xtripoff2 trip alc_on tripmid vdd sg13_lv_pmos w=0.5u l=0.13u ; inner pull-up
xtriptn tripmid alc_on tripref vss sg13_lv_nmos w=0.5u l=0.13u ; tie
xtriptp tripmid alc_on_b tripref vdd sg13_lv_pmos w=0.5u l=0.13u ; tie

.ends sial_alc
