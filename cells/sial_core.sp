.subckt sial_core vdd vss inp inn gp gn sp sn vbn vbp vcg en en_b clamp clamp_b

* INPUT DEVICES
xm1p xp gp inp vss sg13_lv_nmos w=40u l=0.5u ng=8 ; weak inversion at 15 uA, Vgs about 0.26 V
xm1n xn gn inn vss sg13_lv_nmos w=40u l=0.5u ng=8 ; weak inversion at 15 uA, Vgs about 0.26 V

* FOLD CURRENT IB1
xib1p1 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p2 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p3 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p4 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p5 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit, 25 uA for M1 and the sp sink
xib1n1 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n2 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n3 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n4 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n5 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit, 25 uA for M1 and the sp sink

* LEVEL SHIFTERS M2
xm2p sp vcg xp vdd sg13_lv_pmos w=12u l=0.5u ; low Vdsat at 10 uA, vcg replica size
xm2n sn vcg xn vdd sg13_lv_pmos w=12u l=0.5u ; low Vdsat at 10 uA, vcg replica size

* SHUNT NODE SINKS
* Four series pairs of vbn units give about 10 uA with half the output conductance of two units.
* The 10 uA is what sp slews on when M2 cuts off, and 5 uA let a 10 ns step overshoot 15 %.
xksp1 sp vbn ksp1 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp2 ksp1 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp3 sp vbn ksp3 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp4 ksp3 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp5 sp vbn ksp5 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp6 ksp5 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp7 sp vbn ksp7 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp8 ksp7 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn1 sn vbn ksn1 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn2 ksn1 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn3 sn vbn ksn3 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn4 ksn3 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn5 sn vbn ksn5 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn6 ksn5 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn7 sn vbn ksn7 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn8 ksn7 vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit

* INPUT NODE SINKS
xkip1 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkip2 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkip3 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkip4 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkip5 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkip6 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkip7 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkip8 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit, provisional
xkip9 inp vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit, provisional
xkip10 inp vbn vss vss sg13_lv_nmos w=2u l=2u ; partial unit, provisional
xkin1 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkin2 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkin3 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkin4 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkin5 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkin6 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkin7 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit
xkin8 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit, provisional
xkin9 inn vbn vss vss sg13_lv_nmos w=5u l=2u ; vbn unit, provisional
xkin10 inn vbn vss vss sg13_lv_nmos w=2u l=2u ; partial unit, provisional

* INPUT CLAMPS
* In this kit the off-leakage falls with shorter channels, so the switches on the
* input nodes use minimum length.
xclp inp clamp vss vss sg13_lv_nmos w=1u l=0.13u ; minimum length for the lowest off-leakage
xcln inn clamp vss vss sg13_lv_nmos w=1u l=0.13u ; minimum length for the lowest off-leakage
xcld inp clamp inn vss sg13_lv_nmos w=1u l=0.13u ; minimum length for the lowest off-leakage
* Holding gp and gn low while clamped turns M1 off, so IB1 lifts the fold nodes and M2 carries sp to vdd;
* without it M2 conducts backwards from the sp hold into the clamp.
xclgp gp clamp vss vss sg13_lv_nmos w=1u l=0.13u ; overrides the aux output current
xclgn gn clamp vss vss sg13_lv_nmos w=1u l=0.13u ; overrides the aux output current

* POWER-DOWN AND CLAMP HOLDS
* While clamped, sp and sn are held at vdd so that M3 to M5 stay off and no output current flows.
xpusp sp en vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch, Ron well below sink impedance
xpusn sn en vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch, Ron well below sink impedance
xcusp sp clamp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch, Ron well below sink impedance
xcusn sn clamp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch, Ron well below sink impedance
xpdxp xp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum load on the fold node
xpdxn xn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum load on the fold node
xpdip inp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum length for the lowest off-leakage
xpdin inn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum length for the lowest off-leakage

* WIRE LOADS
xcwip inp vss cparasitic c=40f
xcwin inn vss cparasitic c=40f
.ends sial_core
