.subckt sial_mirror vdd vss inp inn sp sn outp outn en en_b

* SHUNT DEVICES M3
* M3 carries 32 uA at a Vov near 0.3 V, so its gm, and with it the shunt loop's crossing, stays
* where the first cut had it at 20 uA. A lower Vov raises the 10 ns step overshoot above 10 %.
xm3p1 inp sp vdd vdd sg13_lv_pmos w=20u l=6.25u ng=3 ; PMOS unit, 125 um2 for matching, 16 uA
xm3p2 inp sp vdd vdd sg13_lv_pmos w=20u l=6.25u ng=3 ; PMOS unit
xm3n1 inn sn vdd vdd sg13_lv_pmos w=20u l=6.25u ng=3 ; PMOS unit
xm3n2 inn sn vdd vdd sg13_lv_pmos w=20u l=6.25u ng=3 ; PMOS unit

* OUTPUT COPIES M4
xm4p outn sp vdd vdd sg13_lv_pmos w=20.5u l=6.25u ng=3 ; PMOS unit plus 2.5 %, gain 1 with the drain at 0.6 V
xm4n outp sn vdd vdd sg13_lv_pmos w=20.5u l=6.25u ng=3 ; PMOS unit plus 2.5 %, gain 1 with the drain at 0.6 V

* MIRROR FEEDS M5
xm5p dp sp vdd vdd sg13_lv_pmos w=20.5u l=6.25u ng=3 ; PMOS unit plus 2.5 %, also covers the NMOS mirror error
xm5n dn sn vdd vdd sg13_lv_pmos w=20.5u l=6.25u ng=3 ; PMOS unit plus 2.5 %, also covers the NMOS mirror error

* NMOS MIRRORS
* A square device at a low Vov keeps the diode near 0.5 V. The lit and the dark side then differ
* less in diode voltage, which sets most of the lit CMRR through the drain-voltage dependence of
* the NMOS gm and through M5's own output conductance.
xdp dp dp vss vss sg13_lv_nmos w=11u l=11u ; 121 um2, Vov about 0.25 V at 16 uA
xop outp dp vss vss sg13_lv_nmos w=11u l=11u ; copy of xdp
xdn dn dn vss vss sg13_lv_nmos w=11u l=11u ; 121 um2, Vov about 0.25 V at 16 uA
xon outn dn vss vss sg13_lv_nmos w=11u l=11u ; copy of xdn

* POWER-DOWN
xpddp dp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xpddn dn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch

.ends sial_mirror
