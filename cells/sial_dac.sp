.subckt sial_dac vdd vss vbp outp outn sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0

* LADDER
* Every device is a vbp unit on vbp, so the ladder is one composite PMOS of the vbp diode's own
* shape and its currents keep their ratio to the vbp line over process.
* Each node splits its current in half between a bit leg of two units and the rest of the ladder,
* which also looks like two units. The split holds only while every leg end stays saturated.
xtop1 top1 vbp vdd vdd sg13_lv_pmos w=10u l=2u       ; vbp unit, the head sets 800 nA in all
xtop2 top2 vbp top1 vdd sg13_lv_pmos w=10u l=2u      ; vbp unit
xtop3 top3 vbp top2 vdd sg13_lv_pmos w=10u l=2u      ; vbp unit
xtop4 top4 vbp top3 vdd sg13_lv_pmos w=10u l=2u      ; vbp unit
xtop5 top5 vbp top4 vdd sg13_lv_pmos w=10u l=2u      ; vbp unit
xtopquarter node4 vbp top5 vdd sg13_lv_pmos w=40u l=2u ng=4 ; four vbp units in parallel, a quarter unit in series
xleg4a leg4 vbp node4 vdd sg13_lv_pmos w=10u l=2u    ; MSB leg, 400 nA
xleg4b d4 vbp leg4 vdd sg13_lv_pmos w=10u l=2u       ; MSB leg
xrung4 node3 vbp node4 vdd sg13_lv_pmos w=10u l=2u   ; vbp unit
xleg3a leg3 vbp node3 vdd sg13_lv_pmos w=10u l=2u    ; 200 nA leg
xleg3b d3 vbp leg3 vdd sg13_lv_pmos w=10u l=2u       ; 200 nA leg
xrung3 node2 vbp node3 vdd sg13_lv_pmos w=10u l=2u   ; vbp unit
xleg2a leg2 vbp node2 vdd sg13_lv_pmos w=10u l=2u    ; 100 nA leg
xleg2b d2 vbp leg2 vdd sg13_lv_pmos w=10u l=2u       ; 100 nA leg
xrung2 node1 vbp node2 vdd sg13_lv_pmos w=10u l=2u   ; vbp unit
xleg1a leg1 vbp node1 vdd sg13_lv_pmos w=10u l=2u    ; 50 nA leg
xleg1b d1 vbp leg1 vdd sg13_lv_pmos w=10u l=2u       ; 50 nA leg
xrung1 node0 vbp node1 vdd sg13_lv_pmos w=10u l=2u   ; vbp unit
xleg0a leg0 vbp node0 vdd sg13_lv_pmos w=10u l=2u    ; 25 nA leg
xleg0b d0 vbp leg0 vdd sg13_lv_pmos w=10u l=2u       ; 25 nA leg
xenda end vbp node0 vdd sg13_lv_pmos w=10u l=2u      ; terminating leg, matches the LSB leg
xendb vss vbp end vdd sg13_lv_pmos w=10u l=2u        ; its 25 nA goes to vss

* STEERING
* A set bit sends its current into outp and a clear one into outn, so no leg is ever switched off. The DAC
* acts after sp and sn, which the ambient loop senses, so that loop cannot cancel the trim.
xp0 d0 selb0 outp vdd sg13_lv_pmos w=0.5u l=0.13u           ; minimum size, nA currents
xn0 d0 sel0 outn vdd sg13_lv_pmos w=0.5u l=0.13u
xp1 d1 selb1 outp vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 d1 sel1 outn vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 d2 selb2 outp vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 d2 sel2 outn vdd sg13_lv_pmos w=0.5u l=0.13u
xp3 d3 selb3 outp vdd sg13_lv_pmos w=0.5u l=0.13u
xn3 d3 sel3 outn vdd sg13_lv_pmos w=0.5u l=0.13u
xp4 d4 selb4 outp vdd sg13_lv_pmos w=0.5u l=0.13u
xn4 d4 sel4 outn vdd sg13_lv_pmos w=0.5u l=0.13u

.ends sial_dac
