.subckt sial_aux vdd vss inp inn ref vbp gp gn cms cmg en en_b

* TAIL
xtail1 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u  ; vbp unit, 5 uA
xtail2 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u  ; vbp unit, 5 uA
xtail3 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u  ; vbp unit, 5 uA
xtail4 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u  ; vbp unit, 5 uA
xtail5 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u  ; vbp unit, 5 uA
xtail6 tail vbp vdd vdd sg13_lv_pmos w=10u l=2u  ; vbp unit, 5 uA
xcwtail tail vss cparasitic c=10f

* INPUTS
xinp gp inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; gm/I near 18 at 10 uA, Vsg 0.42 to 0.54 V across corners
xref rd ref tail vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; matches xinp so the tail splits in thirds
xinn gn inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; matches xinp
xrefload rd rd vss vss sg13_lv_nmos w=0.9u l=1u  ; puts the xref drain near gp so xref sees the same Vds as xinp

* SINK BIAS
* One vbp unit feeds four composite-cascode sink units, so every sink unit below carries 1.25 uA.
xbias nb vbp vdd vdd sg13_lv_pmos w=10u l=2u  ; vbp unit, 5 uA
xbl1 mb nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom, in triode, long for matching
xbh1 nb nb mb vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top, 16 times the bottom W/L keeps mb near 0.08 V
xbl2 mb nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xbh2 nb nb mb vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xbl3 mb nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xbh3 nb nb mb vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xbl4 mb nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xbh4 nb nb mb vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xcwnb nb vss cparasitic c=20f

* FIXED SINKS P
xfpl1 mfp nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfph1 gp nb mfp vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfpl2 mfp nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfph2 gp nb mfp vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfpl3 mfp nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfph3 gp nb mfp vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfpl4 mfp nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfph4 gp nb mfp vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfpl5 mfp nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfph5 gp nb mfp vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top

* FIXED SINKS N
xfnl1 mfn nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfnh1 gn nb mfn vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfnl2 mfn nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfnh2 gn nb mfn vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfnl3 mfn nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfnh3 gn nb mfn vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfnl4 mfn nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfnh4 gn nb mfn vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xfnl5 mfn nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xfnh5 gn nb mfn vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top

* DIFFERENTIAL DIODES
* The diodes share source sd on a fixed sink, so they load gp and gn only differentially; their
* 1.25 uA each against the 10 uA of an input sets the gain near 3.7.
xdp gp gp sd vss sg13_lv_nmos w=20u l=0.5u ng=4  ; deep weak inversion at 1.25 uA, gm/I close to 1/(n Ut)
xdn gn gn sd vss sg13_lv_nmos w=20u l=0.5u ng=4  ; matches xdp
xsl1 ms nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xsh1 sd nb ms vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top
xsl2 ms nb vss vss sg13_lv_nmos w=2u l=2u  ; sink unit bottom
xsh2 sd nb ms vss sg13_lv_nmos w=8u l=0.5u ng=2  ; sink unit top

* COMMON-MODE FEEDBACK
* The sense midpoint cms and the feedback gates cmg are joined one level up, so the loops bench can break
* this loop as it breaks the others.
xsensep gp cms vss rhigh w=0.5u l=120u  ; 0.36 MOhm, short enough to keep the cm pole above the loop crossover
xsensen gn cms vss rhigh w=0.5u l=120u  ; matches xsensep
xcpl mcp cmg vss vss sg13_lv_nmos w=0.3u l=1.5u  ; composite bottom, small gate area on cmg
xcph gp cmg mcp vss sg13_lv_nmos w=1.2u l=0.6u  ; composite top, puts gp near 0.51 V at the remaining 2 uA
xcnl mcn cmg vss vss sg13_lv_nmos w=0.3u l=1.5u  ; matches xcpl
xcnh gn cmg mcn vss sg13_lv_nmos w=1.2u l=0.6u  ; matches xcph
xcwp gp vss cparasitic c=10f
xcwn gn vss cparasitic c=10f

* POWER-DOWN
* The tail is held at vss, not vdd, so the inputs stay off whatever level inp and inn take.
xpdtail tail en_b vss vss sg13_lv_nmos w=1u l=0.5u  ; minimum switch, only leakage to sink
xpdnb nb en_b vss vss sg13_lv_nmos w=1u l=0.5u  ; minimum switch
xpdgp gp en_b vss vss sg13_lv_nmos w=1u l=0.5u  ; minimum switch
xpdgn gn en_b vss vss sg13_lv_nmos w=1u l=0.5u  ; minimum switch
xpdsd sd en_b vss vss sg13_lv_nmos w=1u l=0.5u  ; minimum switch

.ends sial_aux
