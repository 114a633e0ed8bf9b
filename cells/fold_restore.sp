.subckt fold_restore inp inn nbias out outb vdd vss

* Two sense amplifiers on one latch pair, crossed, so out and outb switch at the crossing of
* inp and inn. The sense tails copy xndiode, because a self-biased inverter has no gain left at
* 2.4 GHz at ss_cold. The weak cross-coupled pair ties each drive node to its complement.

* SENSE OUT
xtail tail nbias vss vss sg13_lv_nmos w=64u l=2u ng=16 ; 8 xndiode units, 41 uA at ss_cold slews amp to the inverter threshold
xpairp mirror inp tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; gates on the latch outputs directly, the tail keeps 0.15 V at ss_cold
xpairn amp inn tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdiode mirror mirror vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; 2 um so that amp reaches the threshold at ss_cold
xmirror amp mirror vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn2 drive amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; weak pull-down puts the threshold near the middle of the amp swing
xp2 drive amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnx drive driveb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size, pulls the complementary edges together
xpx drive driveb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn3 out drive vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the 15 fF of the next stage
xp3 out drive vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* SENSE OUTB
xtailb tailb nbias vss vss sg13_lv_nmos w=64u l=2u ng=16
xpairpb mirrorb inn tailb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xpairnb ampb inp tailb vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdiodeb mirrorb mirrorb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmirrorb ampb mirrorb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn2b driveb ampb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2b driveb ampb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnxb driveb drive vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpxb driveb drive vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn3b outb driveb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp3b outb driveb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends fold_restore
