.subckt sial_dac vdd vss vbp inp inn sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0

* BINARY SOURCES
* two l=10u devices in series with 0.36 um fingers give 25 nA a finger from vbp; weights come from finger counts
xs0a m0 vbp vdd vdd sg13_lv_pmos w=0.36u l=10u ng=1        ; 25 nA
xs0b d0 vbp m0 vdd sg13_lv_pmos w=0.36u l=10u ng=1
xs1a m1 vbp vdd vdd sg13_lv_pmos w=0.72u l=10u ng=2        ; 50 nA
xs1b d1 vbp m1 vdd sg13_lv_pmos w=0.72u l=10u ng=2
xs2a m2 vbp vdd vdd sg13_lv_pmos w=1.44u l=10u ng=4        ; 100 nA
xs2b d2 vbp m2 vdd sg13_lv_pmos w=1.44u l=10u ng=4
xs3a m3 vbp vdd vdd sg13_lv_pmos w=2.88u l=10u ng=8        ; 200 nA
xs3b d3 vbp m3 vdd sg13_lv_pmos w=2.88u l=10u ng=8
xs4a m4 vbp vdd vdd sg13_lv_pmos w=5.76u l=10u ng=16       ; 400 nA
xs4b d4 vbp m4 vdd sg13_lv_pmos w=5.76u l=10u ng=16

* STEERING
* a set bit sends its current into inp, a clear one into inn, so no source is ever switched off
xp0 d0 selb0 inp vdd sg13_lv_pmos w=0.5u l=0.13u           ; minimum size, nA currents
xn0 d0 sel0 inn vdd sg13_lv_pmos w=0.5u l=0.13u
xp1 d1 selb1 inp vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 d1 sel1 inn vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 d2 selb2 inp vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 d2 sel2 inn vdd sg13_lv_pmos w=0.5u l=0.13u
xp3 d3 selb3 inp vdd sg13_lv_pmos w=0.5u l=0.13u
xn3 d3 sel3 inn vdd sg13_lv_pmos w=0.5u l=0.13u
xp4 d4 selb4 inp vdd sg13_lv_pmos w=0.5u l=0.13u
xn4 d4 sel4 inn vdd sg13_lv_pmos w=0.5u l=0.13u

.ends sial_dac
