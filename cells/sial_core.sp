.subckt sial_core vdd vss inp inn gp gn sp sn vbn vbp vcg en en_b clamp clamp_b

* INPUT DEVICES
xm1p xp gp inp vss sg13_lv_nmos w=40u l=0.5u ng=8 ; weak inversion at 20 uA, Vgs about 0.27 V
xm1n xn gn inn vss sg13_lv_nmos w=40u l=0.5u ng=8 ; weak inversion at 20 uA, Vgs about 0.27 V

* FOLD CURRENT IB1
xib1p1 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p2 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p3 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p4 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p5 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1p6 xp vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit, 30 uA for M1 and the sp sink
xib1n1 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n2 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n3 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n4 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n5 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit
xib1n6 xn vbp vdd vdd sg13_lv_pmos w=10u l=2u ; vbp unit, 30 uA for M1 and the sp sink

* LEVEL SHIFTERS M2
xm2p sp vcg xp vdd sg13_lv_pmos w=12u l=0.5u ; low Vdsat at 10 uA, vcg replica size
xm2n sn vcg xn vdd sg13_lv_pmos w=12u l=0.5u ; low Vdsat at 10 uA, vcg replica size

* SHUNT NODE SINKS
* Four series pairs of vbn units give about 10 uA with half the output conductance of two units.
* The 10 uA is what sp slews on when M2 cuts off, and 5 uA let a 10 ns step overshoot 15 %. Each pair
* sits on two degeneration units, so it has the same source drop at its own current as every other
* device on vbn.
xksp1 sp vbn ksp1 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp2 ksp1 vbn ksp2 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsp1 ksp2 ksp2r vss rhigh w=2u l=29u ; degeneration unit
xrsp2 ksp2r vss vss rhigh w=2u l=29u ; degeneration unit
xksp3 sp vbn ksp3 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp4 ksp3 vbn ksp4 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsp3 ksp4 ksp4r vss rhigh w=2u l=29u ; degeneration unit
xrsp4 ksp4r vss vss rhigh w=2u l=29u ; degeneration unit
xksp5 sp vbn ksp5 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp6 ksp5 vbn ksp6 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsp5 ksp6 ksp6r vss rhigh w=2u l=29u ; degeneration unit
xrsp6 ksp6r vss vss rhigh w=2u l=29u ; degeneration unit
xksp7 sp vbn ksp7 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksp8 ksp7 vbn ksp8 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsp7 ksp8 ksp8r vss rhigh w=2u l=29u ; degeneration unit
xrsp8 ksp8r vss vss rhigh w=2u l=29u ; degeneration unit
xksn1 sn vbn ksn1 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn2 ksn1 vbn ksn2 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsn1 ksn2 ksn2r vss rhigh w=2u l=29u ; degeneration unit
xrsn2 ksn2r vss vss rhigh w=2u l=29u ; degeneration unit
xksn3 sn vbn ksn3 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn4 ksn3 vbn ksn4 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsn3 ksn4 ksn4r vss rhigh w=2u l=29u ; degeneration unit
xrsn4 ksn4r vss vss rhigh w=2u l=29u ; degeneration unit
xksn5 sn vbn ksn5 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn6 ksn5 vbn ksn6 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsn5 ksn6 ksn6r vss rhigh w=2u l=29u ; degeneration unit
xrsn6 ksn6r vss vss rhigh w=2u l=29u ; degeneration unit
xksn7 sn vbn ksn7 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xksn8 ksn7 vbn ksn8 vss sg13_lv_nmos w=5u l=2u ; vbn unit
xrsn7 ksn8 ksn8r vss rhigh w=2u l=29u ; degeneration unit
xrsn8 ksn8r vss vss rhigh w=2u l=29u ; degeneration unit

* INPUT NODE SINKS
* Ten degenerated vbn units carry M1 and M3, 52 uA a side. The 0.1 V across each rhigh source
* resistor divides the weak-inversion Vt mismatch by about 4. The resistor area is set by the kit's
* rhigh mismatch: a pair of these sinks gave 111 nA a side (1 sigma, 30 samples).
xkip1 inp vbn kip1 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip1 kip1 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip2 inp vbn kip2 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip2 kip2 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip3 inp vbn kip3 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip3 kip3 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip4 inp vbn kip4 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip4 kip4 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip5 inp vbn kip5 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip5 kip5 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip6 inp vbn kip6 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip6 kip6 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip7 inp vbn kip7 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip7 kip7 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip8 inp vbn kip8 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip8 kip8 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip9 inp vbn kip9 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrip9 kip9 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkip10 inp vbn kip10 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %
xrip10 kip10 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin1 inn vbn kin1 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin1 kin1 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin2 inn vbn kin2 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin2 kin2 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin3 inn vbn kin3 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin3 kin3 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin4 inn vbn kin4 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin4 kin4 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin5 inn vbn kin5 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin5 kin5 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin6 inn vbn kin6 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin6 kin6 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin7 inn vbn kin7 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin7 kin7 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin8 inn vbn kin8 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin8 kin8 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin9 inn vbn kin9 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %, 52 uA in ten
xrin9 kin9 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop
xkin10 inn vbn kin10 vss sg13_lv_nmos w=5.35u l=2u ; vbn unit widened 7 %
xrin10 kin10 vss vss rhigh w=2u l=27.1u ; degeneration unit shortened 7 %, same drop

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

.ends sial_core
