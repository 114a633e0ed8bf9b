.subckt fold_restore inp inn nbias out outb vdd vss

* INPUT PAIR
xtail tail nbias vss vss sg13_lv_nmos w=48u l=2u ng=12
xpairp senseb inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xpairn sense inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xdiode sense sense vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xdiodeb senseb senseb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xcross sense senseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcrossb senseb sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* FIRST INVERTERS
xn1 driveb sense vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xp1 driveb sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1b drive senseb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xp1b drive senseb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
*xnxd drive driveb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
*xpxd drive driveb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
*xnxdb driveb drive vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
*xpxdb driveb drive vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* OUTPUT INVERTERS
xn2 out driveb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 out driveb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2b outb drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2b outb drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
*xnxo out outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
*xpxo out outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
*xnxob outb out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
*xpxob outb out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends fold_restore
