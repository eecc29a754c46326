.subckt sial_mirror vdd vss inp inn sp sn outp outn en en_b

* SHUNT DEVICES M3
xm3p1 inp sp vdd vdd sg13_lv_pmos w=25u l=5u ng=3 ; PMOS unit, 125 um2 for matching, Vov about 0.25 V at 10 uA, fingers kept under the 10 um model limit
xm3p2 inp sp vdd vdd sg13_lv_pmos w=25u l=5u ng=3 ; PMOS unit
xm3n1 inn sn vdd vdd sg13_lv_pmos w=25u l=5u ng=3 ; PMOS unit
xm3n2 inn sn vdd vdd sg13_lv_pmos w=25u l=5u ng=3 ; PMOS unit

* OUTPUT COPIES M4
xm4p outn sp vdd vdd sg13_lv_pmos w=25.59u l=5u ng=3 ; PMOS unit plus 2.4 %, gain 1 with the drain at 0.6 V
xm4n outp sn vdd vdd sg13_lv_pmos w=25.59u l=5u ng=3 ; PMOS unit plus 2.4 %, gain 1 with the drain at 0.6 V

* MIRROR FEEDS M5
xm5p dp sp vdd vdd sg13_lv_pmos w=25.48u l=5u ng=3 ; PMOS unit plus 1.9 %, also covers the NMOS mirror error
xm5n dn sn vdd vdd sg13_lv_pmos w=25.48u l=5u ng=3 ; PMOS unit plus 1.9 %, also covers the NMOS mirror error

* NMOS MIRRORS
xdp dp dp vss vss sg13_lv_nmos w=6u l=16u ; 96 um2, Vov about 0.35 V at 10 uA, pole near 5 MHz
xop outp dp vss vss sg13_lv_nmos w=6u l=16u ; copy of xdp
xdn dn dn vss vss sg13_lv_nmos w=6u l=16u ; 96 um2, Vov about 0.35 V at 10 uA, pole near 5 MHz
xon outn dn vss vss sg13_lv_nmos w=6u l=16u ; copy of xdn

* POWER-DOWN
xpddp dp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xpddn dn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch

* WIRE LOADS
xcwsp sp vss cparasitic c=30f
xcwsn sn vss cparasitic c=30f
xcwop outp vss cparasitic c=60f
xcwon outn vss cparasitic c=60f
.ends sial_mirror
