.subckt fold_restore inp inn nbias out outb vdd vss

* Two sense amplifiers on one latch pair, crossed, so out follows inp and outb follows inn. A
* self-biased inverter has no gain left at 2.4 GHz at ss_cold, so the sense tails copy xndiode.
* At tt and ff_hot the two outputs cross within 2 ps of each other. Mismatch between the two
* amplifiers moves that crossing by a few picoseconds, which sets most of the windows' spread.

* SENSE OUT
xtail tail nbias vss vss sg13_lv_nmos w=64u l=2u ng=16 ; 16 xndiode units, 133 uA at tt and 80 uA at ss_cold, for 4.96 GHz there
xpairp mirror inp tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; about 3 fF on each latch output
xpairn amp inn tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdiode mirror mirror vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmirror amp mirror vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn2 drive amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; centres the threshold in the amp swing; wider narrows every window
xp2 drive amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnx drive driveb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size, pulls the complementary edges together
xpx drive driveb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn3 out drive vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives one input inverter of fold_lo25 and wire, about 15 fF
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
