.subckt sial_mirror vdd vss inp inn sp sn outp outn en en_b

* SHUNT DEVICES M3
* M3 carries 32 uA at twice the first cut's W/L, so that sp stays high enough for the sp sink at 1.5 times
* the bias on the side that also carries the photocurrent. The gate area grows with the width, so the
* sp capacitance holds the shunt loop's crossing and the 10 ns step overshoot.
xm3p1 inp sp vdd vdd sg13_lv_pmos w=33.3u l=5u ng=3 ; PMOS unit, 167 um2 for matching and sp capacitance, 16 uA
xm3p2 inp sp vdd vdd sg13_lv_pmos w=33.3u l=5u ng=3 ; PMOS unit
xm3n1 inn sn vdd vdd sg13_lv_pmos w=33.3u l=5u ng=3 ; PMOS unit
xm3n2 inn sn vdd vdd sg13_lv_pmos w=33.3u l=5u ng=3 ; PMOS unit

* OUTPUT COPIES M4
xm4p outn sp vdd vdd sg13_lv_pmos w=33.97u l=5u ng=3 ; PMOS unit plus 2 %, gain 1 with the drain at 0.6 V
xm4n outp sn vdd vdd sg13_lv_pmos w=33.97u l=5u ng=3 ; PMOS unit plus 2 %, gain 1 with the drain at 0.6 V

* MIRROR FEEDS M5
xm5p dp sp vdd vdd sg13_lv_pmos w=32.63u l=5u ng=3 ; PMOS unit minus 2 %, the degenerated diode gains 2.3 %
xm5n dn sn vdd vdd sg13_lv_pmos w=32.63u l=5u ng=3 ; PMOS unit minus 2 %, the degenerated diode gains 2.3 %

* NMOS MIRRORS
* With light the two sides run at 11 and 21 uA, and a plain mirror then loses about 0.9 % more
* small-signal gain on the lit side (diode at its own Vgs, copy at 0.6 V). A small resistor under
* each diode alone raises the gain by gm R, more on the lit side, which cancels that difference.
* It drops only about 3 mV, so M5 keeps its headroom.
xdp dp dp sdp vss sg13_lv_nmos w=11u l=11u ; 121 um2, Vov about 0.25 V at 16 uA
xrdp sdp vss vss rhigh w=20u l=2.4u ; about 170 ohm, gm R near 0.023 at 16 uA
xop outp dp vss vss sg13_lv_nmos w=11u l=11u ; copy of xdp
xdn dn dn sdn vss sg13_lv_nmos w=11u l=11u ; 121 um2, Vov about 0.25 V at 16 uA
xrdn sdn vss vss rhigh w=20u l=2.4u ; matches xrdp
xon outn dn vss vss sg13_lv_nmos w=11u l=11u ; copy of xdn

* POWER-DOWN
xpddp dp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xpddn dn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch

.ends sial_mirror
