.subckt fold_lo25 i ib q qb lo0 lo90 lo180 lo270 vdd vss

* Each gate is a NAND of two inverted divider outputs and a driver. The window opens on the lead
* input and closes on the trail input, and every inverted input is the lead of one gate and the
* trail of another, so the four inputs see the same load. The driver's weak pull-up makes each gate
* rise late and fall fast, so consecutive gates cross under the switch threshold. Every stage before
* the driver is symmetric and strong, because any skew there narrows the 104 ps pulse until it dies
* at ss_cold.

* INPUT INVERTERS
xninvi i_n i vss vss sg13_lv_nmos w=3u l=0.13u ng=1    ; about 13 fF on each divider output
xpinvi i_n i vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xninvib ib_n ib vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xpinvib ib_n ib vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xninvq q_n q vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xpinvq q_n q vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xninvqb qb_n qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xpinvqb qb_n qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1

* LO0 = I AND QB
xnlead0 nand0 ib_n stack0 vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xntrail0 stack0 q_n vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xplead0 nand0 ib_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xptrail0 nand0 q_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xndrive0 lo0 nand0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2   ; fast fall into about 30 fF of gates and wire
xpdrive0 lo0 nand0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; weak pull-up, the rise that sets the gap

* LO90 = I AND Q
xnlead90 nand90 qb_n stack90 vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xntrail90 stack90 ib_n vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xplead90 nand90 qb_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xptrail90 nand90 ib_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xndrive90 lo90 nand90 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xpdrive90 lo90 nand90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* LO180 = IB AND Q
xnlead180 nand180 i_n stack180 vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xntrail180 stack180 qb_n vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xplead180 nand180 i_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xptrail180 nand180 qb_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xndrive180 lo180 nand180 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xpdrive180 lo180 nand180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* LO270 = IB AND QB
xnlead270 nand270 q_n stack270 vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xntrail270 stack270 i_n vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1
xplead270 nand270 q_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xptrail270 nand270 i_n vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
xndrive270 lo270 nand270 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xpdrive270 lo270 nand270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.ends fold_lo25
