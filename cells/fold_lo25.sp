.subckt fold_lo25 i ib q qb lo0 lo90 lo180 lo270 vdd vss

* LO0 = I AND QB
xnlead0 nand0 i stack0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xntrail0 stack0 qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xplead0 nand0 i vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xptrail0 nand0 qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xndrive0 lo0 nand0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpdrive0 lo0 nand0 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

* LO90 = I AND Q
xnlead90 nand90 q stack90 vss sg13_lv_nmos w=2u l=0.13u ng=1
xntrail90 stack90 i vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xplead90 nand90 q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xptrail90 nand90 i vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xndrive90 lo90 nand90 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpdrive90 lo90 nand90 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

* LO180 = IB AND Q
xnlead180 nand180 ib stack180 vss sg13_lv_nmos w=2u l=0.13u ng=1
xntrail180 stack180 q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xplead180 nand180 ib vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xptrail180 nand180 q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xndrive180 lo180 nand180 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpdrive180 lo180 nand180 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

* LO270 = IB AND QB
xnlead270 nand270 qb stack270 vss sg13_lv_nmos w=2u l=0.13u ng=1
xntrail270 stack270 ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xplead270 nand270 qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xptrail270 nand270 ib vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xndrive270 lo270 nand270 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpdrive270 lo270 nand270 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

.ends fold_lo25
