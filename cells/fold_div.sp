.subckt fold_div lo2p lo2n nbias i ib q qb vdd vss

* The latches are clocked through their tails, so each stack is a load, a pair and one tail device.
* That leaves the pairs about 0.2 V more drain at ss_cold than a clock pair on a current source did.

* CLOCK BIAS
* The tail gates sit at the voltage of a short-channel diode that carries 2 Iref, so the idle tail
* current follows the reference. The diode node is low impedance, so the bias settles within 1 ns.
xbiascopy pbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=2          ; two xndiode units
xbiaspdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbiaspmirror clockbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xclockdiode clockbias clockbias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a quarter of one tail, 17 uA at tt
xcbias clockbias vss cap_cmim w=10u l=10u                           ; 150 fF, holds the node against gate feedthrough

* CLOCK INPUT
xcclockp lo2p clockp cap_cmim w=10u l=10u            ; 150 fF, about six times a tail gate
xcclockn lo2n clockn cap_cmim w=10u l=10u
xrclockp clockbias clockp vss rppd w=0.5u l=20u b=0  ; 10 kohm, 1.6 ns, high-pass near 100 MHz
xrclockn clockbias clockn vss rppd w=0.5u l=20u b=0

* MASTER LATCH
xtailtrackm mastertrack clockp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 66 uA idle at tt, class AB under the LO
xtailholdm masterhold clockn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xtrackmp mastern slaven mastertrack vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 0.5 um2 for the crossing offset
xtrackmn masterp slavep mastertrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xholdmp mastern masterp masterhold vss sg13_lv_nmos w=4u l=0.13u ng=2
xholdmn masterp mastern masterhold vss sg13_lv_nmos w=4u l=0.13u ng=2
xloadmp vdd masterp vss rppd w=1u l=12u b=0                            ; 3.2 kohm, 0.55 V swing at ss_cold
xloadmn vdd mastern vss rppd w=1u l=12u b=0

* SLAVE LATCH
* Its outputs feed the master's track pair crossed, which closes the divide-by-two loop.
xtailtracks slavetrack clockn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xtailholds slavehold clockp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xtracksp slaven masterp slavetrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xtracksn slavep mastern slavetrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xholdsp slaven slavep slavehold vss sg13_lv_nmos w=4u l=0.13u ng=2
xholdsn slavep slaven slavehold vss sg13_lv_nmos w=4u l=0.13u ng=2
xloadsp vdd slavep vss rppd w=1u l=12u b=0
xloadsn vdd slaven vss rppd w=1u l=12u b=0

* RESTORERS
* Each restorer senses the latch pair differentially, so its edges fall at the crossings of the
* latch outputs. A self-biased inverter cannot do this here: at ss_cold it idles at 5 uA, twelve
* times less than at tt, and has no gain left at 2.4 GHz. The sense tails copy xndiode instead.
* The weak cross-coupled pair ties each drive node to its complement.

* RESTORER I
xtaili taili nbias vss vss sg13_lv_nmos w=32u l=2u ng=8 ; 8 xndiode units, 41 uA at ss_cold slews amp to the inverter threshold
xpairpi mirrori masterp taili vss sg13_lv_nmos w=2u l=0.13u ng=1 ; gates on the latch outputs directly, the tail keeps 0.15 V at ss_cold
xpairni ampi mastern taili vss sg13_lv_nmos w=2u l=0.13u ng=1
xdiodei mirrori mirrori vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 2 um so that amp reaches the threshold at ss_cold
xmirrori ampi mirrori vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2i drivei ampi vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ; weak pull-down puts the threshold near the middle of the amp swing
xp2i drivei ampi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnxi drivei driveib vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size, pulls the complementary edges together
xpxi drivei driveib vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn3i i drivei vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the 15 fF of the next stage
xp3i i drivei vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* RESTORER IB
xtailib tailib nbias vss vss sg13_lv_nmos w=32u l=2u ng=8
xpairpib mirrorib mastern tailib vss sg13_lv_nmos w=2u l=0.13u ng=1
xpairnib ampib masterp tailib vss sg13_lv_nmos w=2u l=0.13u ng=1
xdiodeib mirrorib mirrorib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmirrorib ampib mirrorib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2ib driveib ampib vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xp2ib driveib ampib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnxib driveib drivei vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpxib driveib drivei vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn3ib ib driveib vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3ib ib driveib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* RESTORER Q
xtailq tailq nbias vss vss sg13_lv_nmos w=32u l=2u ng=8
xpairpq mirrorq slavep tailq vss sg13_lv_nmos w=2u l=0.13u ng=1
xpairnq ampq slaven tailq vss sg13_lv_nmos w=2u l=0.13u ng=1
xdiodeq mirrorq mirrorq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmirrorq ampq mirrorq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2q driveq ampq vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xp2q driveq ampq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnxq driveq driveqb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpxq driveq driveqb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn3q q driveq vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3q q driveq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* RESTORER QB
xtailqb tailqb nbias vss vss sg13_lv_nmos w=32u l=2u ng=8
xpairpqb mirrorqb slaven tailqb vss sg13_lv_nmos w=2u l=0.13u ng=1
xpairnqb ampqb slavep tailqb vss sg13_lv_nmos w=2u l=0.13u ng=1
xdiodeqb mirrorqb mirrorqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmirrorqb ampqb mirrorqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2qb driveqb ampqb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xp2qb driveqb ampqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnxqb driveqb driveq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpxqb driveqb driveq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn3qb qb driveqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp3qb qb driveqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends fold_div
