.subckt fold_restore inp inn nbias out outb vdd vss

* INPUT PAIR
xtail tail nbias vss vss sg13_lv_nmos w=48u l=2u ng=12 ; twelve xndiode units, 100 uA at tt
xpairp senseb inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xpairn sense inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xdiode sense sense vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xdiodeb senseb senseb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xcross sense senseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 2.5 times the diode, so the pair latches and the slow rise regenerates
xcrossb senseb sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* FIRST INVERTERS
* The pull-downs are weak because the sense nodes never fall under the tail voltage, about 0.38 V at tt.
xn1 driveb sense vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xp1 driveb sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1b drive senseb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xp1b drive senseb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT INVERTERS
xn2 out driveb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 out driveb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2b outb drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2b outb drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends fold_restore
