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
* Each restorer senses one latch pair differentially, so its edges fall at the pair's crossings.
xrestorei masterp mastern nbias i ib vdd vss fold_restore
xrestoreq slavep slaven nbias q qb vdd vss fold_restore

.ends fold_div
