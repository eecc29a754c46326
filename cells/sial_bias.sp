.subckt sial_bias vdd vss en en_b vbn vbp vcg ref ready

* CURRENT REFERENCE
* The current is Vgs(xma1)/R(xr1): the weak-inversion Vgs of xma1 falls with temperature and
* with fast devices about as fast as rhigh does, so the current holds within about 10 %.
xma1 rdrive rp vss vss sg13_lv_nmos w=6u l=2u         ; low density, Vgs tempco tracks rhigh
xmb1 pgate rdrive rfollow vss sg13_lv_nmos w=10u l=1u  ; follower, wide for low Vgs headroom
xmb1sw rfollow en rp vss sg13_lv_nmos w=2u l=0.13u     ; cuts the follower leakage in power-down
xr1 rp rn vss rhigh w=0.5u l=54u                      ; 1.25 uA at tt
xfoot rn en vss vss sg13_lv_nmos w=4u l=0.13u         ; foot switch, drop below 1 mV
xpm1 pgate pgate vdd vdd sg13_lv_pmos w=2u l=1u       ; mirror cell, small gate for a fast loop
xpm2 rdrive pgate vdd vdd sg13_lv_pmos w=2u l=1u      ; mirror cell

* START-UP
* xdetect copies xma1, so it carries the loop current only once xma1 regulates; until then the
* weak pull-up holds dead high and kick on. Leakage and a headroom-starved loop both leave
* xma1 short of half the mirror current, so they count as dead at any supply level.
xalive dead pgate vdd vdd sg13_lv_pmos w=1u l=1u       ; half cell, 0.6 uA
xdetect dead rp vss vss sg13_lv_nmos w=6u l=2u         ; copy of xma1
xweak1 dead vss weak1 vdd sg13_lv_pmos w=0.15u l=20u   ; rail-held pull-up, four in series so that it stays
xweak2 weak1 vss weak2 vdd sg13_lv_pmos w=0.15u l=20u  ; well below the half cell at ff and 1.32 V, small
xweak3 weak2 vss weak3 vdd sg13_lv_pmos w=0.15u l=20u  ; gates to follow a fast ramp
xweak4 weak3 vss vdd vdd sg13_lv_pmos w=0.15u l=20u    ; series unit
xaliven alive dead vss vss sg13_lv_nmos w=0.5u l=4u    ; long, its gate holds the kick until pgate has followed
xalivep alive dead vdd vdd sg13_lv_pmos w=1u l=4u      ; long, gate load on dead
xkickn kick alive vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum
xkickp kick alive vdd vdd sg13_lv_pmos w=1u l=0.13u    ; minimum
xinjsw kick_src en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; open in power-down
xinj kick_src kick rdrive vss sg13_lv_nmos w=0.15u l=4u ; follower kick, a few uA, so the loop does not overshoot and collapse

* ZERO-TC VOLTAGE LOOP
* Same topology as the reference, but xmaz runs near its zero temperature coefficient, so
* Vgs(xmaz) sets ref (tap on the resistor) and the vcg level shift (ratio of rhigh).
xmaz zdrive zp vss vss sg13_lv_nmos w=0.5u l=3.5u      ; near zero tempco at 1 uA, small gate for loop stability
xmbz zgate zdrive zfollow vss sg13_lv_nmos w=20u l=1u  ; follower, its gate slows zdrive for phase margin
xmbzsw zfollow en zp vss sg13_lv_nmos w=2u l=0.13u     ; cuts the follower leakage in power-down
xrz1 zp ref vss rhigh w=0.5u l=52u                     ; tap ratio sets ref
xrz2 ref vss vss rhigh w=0.5u l=78u                    ; tap ratio sets ref
xpz1 zgate zgate vdd vdd sg13_lv_pmos w=10u l=1u       ; wide for headroom at 1.08 V
xpz2 zdrive zgate vdd vdd sg13_lv_pmos w=10u l=1u      ; copy into xmaz
xzkick zdrive pgate vdd vdd sg13_lv_pmos w=0.15u l=2u  ; permanent trickle, about 5 % of the loop current

* CASCODE GATE
* vdd - shift = I(xcsink) * R(xrb), a fixed ratio of Vgs(xmaz). xm2r is M2 itself at a tenth
* of its current: its lower density leaves Vsg below M2, which xrb absorbs, and its
* steeper temperature slope offsets the rise of the loop current in the fast hot corner.
xrb vdd shift vss rhigh w=0.5u l=98u                  ; 0.33 V drop, shift sits 0.25 V below vdd
xm2r vcg vcg shift vdd sg13_lv_pmos w=12u l=0.5u       ; M2 replica at 1 uA
xcsink vcg zp vss vss sg13_lv_nmos w=0.5u l=3.5u      ; copy of xmaz

* BIAS LINES
* Every device on vbn sits on rhigh units of one shape, one unit for each transistor unit in its
* stack, so each drops about 0.1 V at its own current. A device added on vbn must get the same,
* because in weak inversion 0.1 V of source drop is a factor of about 12 in current.
xnfeed vbn pgate vdd vdd sg13_lv_pmos w=1.91u l=1u    ; mirror cell trimmed for the higher Vds
xnd1 vbn vbn ndiode1 vss sg13_lv_nmos w=5u l=2u       ; four units in series at 1.25 uA
xnd2 ndiode1 vbn ndiode2 vss sg13_lv_nmos w=5u l=2u   ; unit
xnd3 ndiode2 vbn ndiode3 vss sg13_lv_nmos w=5u l=2u   ; unit
xnd4 ndiode3 vbn ndiode4 vss sg13_lv_nmos w=5u l=2u   ; unit
xrnd1 ndiode4 ndres1 vss rhigh w=2u l=29u             ; four units, 0.1 V at 1.25 uA, 56 um2 each
xrnd2 ndres1 ndres2 vss rhigh w=2u l=29u              ; degeneration unit
xrnd3 ndres2 ndres3 vss rhigh w=2u l=29u              ; degeneration unit
xrnd4 ndres3 vss vss rhigh w=2u l=29u                 ; degeneration unit
xpf1 vbp vbn pfeed1 vss sg13_lv_nmos w=4.91u l=2u    ; unit trimmed for the higher Vds
xpf2 pfeed1 vbn pfeed2 vss sg13_lv_nmos w=4.91u l=2u ; unit trimmed for the higher Vds
xpf3 pfeed2 vbn pfeed3 vss sg13_lv_nmos w=4.91u l=2u ; unit trimmed for the higher Vds
xpf4 pfeed3 vbn pfeed4 vss sg13_lv_nmos w=4.91u l=2u ; unit trimmed for the higher Vds
xrpf1 pfeed4 pfres1 vss rhigh w=2u l=28.6u             ; degeneration unit trimmed with xpf
xrpf2 pfres1 pfres2 vss rhigh w=2u l=28.6u             ; degeneration unit trimmed with xpf
xrpf3 pfres2 pfres3 vss rhigh w=2u l=28.6u             ; degeneration unit trimmed with xpf
xrpf4 pfres3 vss vss rhigh w=2u l=28.6u             ; degeneration unit trimmed with xpf
xpd1 pdiode1 vbp vdd vdd sg13_lv_pmos w=10u l=2u      ; four units in series at 1.25 uA
xpd2 pdiode2 vbp pdiode1 vdd sg13_lv_pmos w=10u l=2u  ; unit
xpd3 pdiode3 vbp pdiode2 vdd sg13_lv_pmos w=10u l=2u  ; unit
xpd4 vbp vbp pdiode3 vdd sg13_lv_pmos w=10u l=2u      ; unit

* PRECHARGE
* vbp gets about 20 uA and vcg 10 uA, each into a switched copy of its own diode, so the line
* lands near its final level. vbn gets a 20 uA source only and overshoots until ready rises. A
* switched copy of the vbn diode removed that overshoot but delayed ready and doubled the output
* spike at the clamp release, because the sp sinks then pull sp down more slowly. The switches
* open when ready rises; park closes the vcg boost's parking device a few ns later, so it never
* pulls on vcg through a switch that is still open.
* xnpre has its own diode, fed from a switched sink. Switching its gate onto pgate with a park
* beside it left a path from vdd into pgate whenever both were half on, and a plain op settled
* there with the reference starved.
xnpre vbn npre_gate vdd vdd sg13_lv_pmos w=32u l=1u ng=16   ; 16 mirror cells, 20 uA
xnpdiode npre_gate npre_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; 4 mirror cells at 5 uA
xnpsink npre_sink npdrive vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 4 sink cells, 5 uA
xnpsinksw npre_gate precharge npre_sink vss sg13_lv_nmos w=1u l=0.13u ; switch
xnpreoff npre_gate precharge vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; parks xnpre off
xnpfeed npfeed pgate vdd vdd sg13_lv_pmos w=2u l=1u          ; mirror cell
xnpfeedsw npdrive precharge_b npfeed vdd sg13_lv_pmos w=1u l=0.13u ; switch
xnpdrive npdrive npdrive vss vss sg13_lv_nmos w=2u l=1u      ; sink cell
xnpdriveoff npdrive precharge_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; empties the sink gates
xcfeed cfeed pgate vdd vdd sg13_lv_pmos w=2u l=1u            ; mirror cell
xcfeedsw pcdiode precharge_b cfeed vdd sg13_lv_pmos w=1u l=0.13u ; switch
xcdiode pcdiode pcdiode vss vss sg13_lv_nmos w=2u l=1u       ; sink cell
xpcoff pcdiode en_b vss vss sg13_lv_nmos w=0.5u l=0.13u      ; power-down
xppre pboost_snk pcdiode vss vss sg13_lv_nmos w=32u l=1u ng=16 ; 16 sink cells, 20 uA
xppresw vbp precharge pboost_snk vss sg13_lv_nmos w=2u l=0.13u ; switch
xpboost pboost vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4      ; 4 units
xpboostsw vbp precharge_b pboost vdd sg13_lv_pmos w=2u l=0.13u ; switch
xzpre zpre pgate vdd vdd sg13_lv_pmos w=2u l=1u             ; mirror cell, starts the zero-TC loop
xzpresw zdrive precharge_b zpre vdd sg13_lv_pmos w=1u l=0.13u ; switch
xcpre cboost_snk pcdiode vss vss sg13_lv_nmos w=16u l=1u ng=8 ; 8 sink cells, 10 uA
xcpresw vcg precharge cboost_snk vss sg13_lv_nmos w=1u l=0.13u ; switch
xrbboost vdd shiftboost vss rhigh w=0.5u l=9.8u           ; xrb / 10
xm2boost cboost cboost shiftboost vdd sg13_lv_pmos w=120u l=0.5u ng=30 ; 10 replicas at 10 uA
xcboostsw vcg precharge cboost vss sg13_lv_nmos w=1u l=0.13u ; switch, takes the boost gate off vcg too
xcboostoff cboost park vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; parks the boost off

* READY DETECT
* Eight degenerated units in series carry 0.625 uA when vbn has settled. The reference branch
* carries 90 % of that, so sense falls once the replica sink reaches 90 %.
xrep1 sense vbn rep1 vss sg13_lv_nmos w=5u l=2u        ; unit
xrep2 rep1 vbn rep2 vss sg13_lv_nmos w=5u l=2u        ; unit
xrep3 rep2 vbn rep3 vss sg13_lv_nmos w=5u l=2u        ; unit
xrep4 rep3 vbn rep4 vss sg13_lv_nmos w=5u l=2u        ; unit
xrep5 rep4 vbn rep5 vss sg13_lv_nmos w=5u l=2u        ; unit
xrep6 rep5 vbn rep6 vss sg13_lv_nmos w=5u l=2u        ; unit
xrep7 rep6 vbn rep7 vss sg13_lv_nmos w=5u l=2u        ; unit
xrep8 rep7 vbn rep8 vss sg13_lv_nmos w=5u l=2u        ; unit
xrrep1 rep8 repres1 vss rhigh w=2u l=29u             ; eight degeneration units, 0.1 V at 0.625 uA
xrrep2 repres1 repres2 vss rhigh w=2u l=29u             ; degeneration unit
xrrep3 repres2 repres3 vss rhigh w=2u l=29u             ; degeneration unit
xrrep4 repres3 repres4 vss rhigh w=2u l=29u             ; degeneration unit
xrrep5 repres4 repres5 vss rhigh w=2u l=29u             ; degeneration unit
xrrep6 repres5 repres6 vss rhigh w=2u l=29u             ; degeneration unit
xrrep7 repres6 repres7 vss rhigh w=2u l=29u             ; degeneration unit
xrrep8 repres7 vss vss rhigh w=2u l=29u                ; degeneration unit
xsref1 sref pgate vdd vdd sg13_lv_pmos w=1.8u l=1u     ; 0.9 of a mirror cell
xsref2 sense pgate sref vdd sg13_lv_pmos w=1.8u l=1u  ; in series, halves it
xsenseup sense alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds sense high until the reference runs
xi1n settled sense vss vss sg13_lv_nmos w=0.3u l=0.5u  ; long, slow input edge
xi1p settled sense vdd vdd sg13_lv_pmos w=0.6u l=0.5u  ; long, slow input edge

* SUPPLY DETECT
* supply_low falls once the tap reaches the gate voltage that a copy of xmaz needs for the
* reference current, about 0.7 V of vdd at tt and 0.95 V at ss with bcs passives at 85 C. Below
* the transistors' thresholds a resistor holds it high, because the latch would otherwise come
* up set. A weak PMOS pull-up lost to the comparator near 0.4 V, before the reference ran. Only
* the latch is gated, not sense, so that settled is already high when the supply clears on a slow
* ramp and the set does not regenerate at a fixed supply.
xsupsw supply_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u    ; open in power-down
xrsup1 supply_top supply_t1 vss rhigh w=0.5u l=27.5u        ; three units above the tap
xrsup2 supply_t1 supply_t2 vss rhigh w=0.5u l=27.5u         ; unit
xrsup3 supply_t2 supply_tap vss rhigh w=0.5u l=27.5u        ; unit
xrsup4 supply_tap supply_b1 vss rhigh w=0.5u l=27.5u        ; five units below, tap at 5/8 of vdd
xrsup5 supply_b1 supply_b2 vss rhigh w=0.5u l=27.5u         ; unit
xrsup6 supply_b2 supply_b3 vss rhigh w=0.5u l=27.5u         ; unit
xrsup7 supply_b3 supply_b4 vss rhigh w=0.5u l=27.5u         ; unit
xrsup8 supply_b4 vss vss rhigh w=0.5u l=27.5u               ; unit
xsupcmp supply_low supply_tap vss vss sg13_lv_nmos w=0.5u l=3.5u ; copy of xmaz
xsupref supply_low pgate vdd vdd sg13_lv_pmos w=2u l=1u     ; mirror cell
xrsupup1 vdd supply_up1 vss rhigh w=0.5u l=92u            ; 1 Mohm pull-up in four units
xrsupup2 supply_up1 supply_up2 vss rhigh w=0.5u l=92u      ; unit
xrsupup3 supply_up2 supply_up3 vss rhigh w=0.5u l=92u      ; unit
xrsupup4 supply_up3 supply_low vss rhigh w=0.5u l=92u      ; unit

* READY LATCH
* ready is set the first time the replica reaches 90 % and is cleared by en_b or a low supply, so
* the precharge runs once per wake-up. Without the latch the end of the precharge disturbed pgate
* and vbn, sense rose again and restarted it, and at fast devices with wcs passives in the cold
* ready chattered.
xw1 waiting settled vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum
xw2 waiting ready vss vss sg13_lv_nmos w=0.5u l=0.13u     ; minimum
xw3 wmid settled vdd vdd sg13_lv_pmos w=2u l=0.13u        ; two in series
xw4 waiting ready wmid vdd sg13_lv_pmos w=2u l=0.13u      ; two in series
xl1 ready en_b vss vss sg13_lv_nmos w=0.5u l=0.13u        ; minimum
xl2 ready waiting vss vss sg13_lv_nmos w=0.5u l=0.13u     ; minimum
xl5 ready supply_low vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum
xl3 lmid en_b vdd vdd sg13_lv_pmos w=3u l=0.13u           ; three in series
xl6 lmid2 supply_low lmid vdd sg13_lv_pmos w=3u l=0.13u   ; three in series
xl4 ready waiting lmid2 vdd sg13_lv_pmos w=3u l=0.13u     ; three in series

* PRECHARGE CONTROL
* Gated with en so that every precharge switch is open in power-down.
xnand1 precharge_b waiting nand vss sg13_lv_nmos w=0.5u l=0.13u ; minimum
xnand2 nand en vss vss sg13_lv_nmos w=0.5u l=0.13u              ; minimum
xnand3 precharge_b waiting vdd vdd sg13_lv_pmos w=2u l=0.13u    ; opens the gate switches fast
xnand4 precharge_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; minimum
xi4n precharge precharge_b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum
xi4p precharge precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u    ; minimum
xi5n park_b precharge vss vss sg13_lv_nmos w=0.5u l=0.13u       ; minimum
xi5p park_b precharge vdd vdd sg13_lv_pmos w=1u l=0.13u         ; minimum
xi6n park park_b vss vss sg13_lv_nmos w=0.15u l=10u            ; weak, the parks close a few ns after the switches open
xi6p park park_b vdd vdd sg13_lv_pmos w=1u l=0.13u              ; minimum

* POWER-DOWN
xoff1 pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; minimum, static pull
xoff2 rdrive en_b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; minimum, static pull
xoff3 rp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; minimum, static pull
xoff4 dead en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; minimum, static pull
xoff5 zgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; minimum, static pull
xoff6 zdrive en_b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; minimum, static pull
xoff7 zp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u    ; minimum, static pull
xoff8 vcg en vdd vdd sg13_lv_pmos w=1u l=0.13u      ; pulls the line fast on disable
xoff9 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u      ; pulls the line fast on disable
xoff10 vbn en_b vss vss sg13_lv_nmos w=1u l=0.13u     ; pulls the line fast on disable

* WIRE LOAD
xcw1 vbn vss cparasitic c=20f
xcw2 vbp vss cparasitic c=20f
xcw3 vcg vss cparasitic c=20f
xcw4 ref vss cparasitic c=20f
xcw5 ready vss cparasitic c=20f

.ends sial_bias
