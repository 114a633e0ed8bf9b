.subckt fold_div lo2p lo2n nbias i ib q qb vdd vss

* The track and hold clock devices of each latch share one source node over a short tail device, so
* the current moves from one to the other where clockp and clockn cross, whatever the source's balance.
* The hold clock devices are wider than the track ones, so with the LO quiet each latch holds and the
* pair rests instead of running free. With the LO running both latches switch a little late by the
* same amount, which leaves q a quarter period after i.

* CLOCK BIAS
* clockbias sits one xrshift drop above the gate of a tail replica, and tailbias sets the tails.
* Both follow 2 Iref, so the latch current follows the reference (0.30 mA a latch at tt,
* 0.17 mA at ss_cold).
xbiascopy pbias nbias vss vss sg13_lv_nmos w=8u l=2u ng=2          ; two xndiode units
xbiaspdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbiaspmirror clockbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrshift clockbias tailbias vss rppd w=0.5u l=30u b=0
xtaildiode tailbias tailbias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; one 24th of a tail
xcclockbias clockbias vss cap_cmim w=10u l=10u
xctailbias tailbias vss cap_cmim w=10u l=10u

* CLOCK INPUT
xcclockp lo2p clockp cap_cmim w=10u l=10u            ; 150 fF
xcclockn lo2n clockn cap_cmim w=10u l=10u
xrclockp clockbias clockp vss rppd w=0.5u l=20u b=0  ; 10 kohm, high-pass near 100 MHz
xrclockn clockbias clockn vss rppd w=0.5u l=20u b=0

* MASTER LATCH
xtailm mastertail tailbias vss vss sg13_lv_nmos w=12u l=0.13u ng=12 ; short, for the tail node's capacitance
xclocktrackm mastertrack clockp mastertail vss sg13_lv_nmos w=4u l=0.13u ng=2
xclockholdm masterhold clockn mastertail vss sg13_lv_nmos w=6u l=0.13u ng=3 ; 1.5 times the track device, see above
xtrackmp mastern slaven mastertrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xtrackmn masterp slavep mastertrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xholdmp mastern masterp masterhold vss sg13_lv_nmos w=6u l=0.13u ng=3 ; wider than the track pair for gm R above 1 at ss_cold
xholdmn masterp mastern masterhold vss sg13_lv_nmos w=6u l=0.13u ng=3
xloadmp vdd masterp vss rppd w=0.5u l=4u b=0 ; 2.2 kohm, 0.4 V swing at ss_cold for the restorers, narrow for little capacitance
xloadmn vdd mastern vss rppd w=0.5u l=4u b=0

* SLAVE LATCH
* Its outputs feed the master's track pair crossed, which closes the divide-by-two loop.
xtails slavetail tailbias vss vss sg13_lv_nmos w=12u l=0.13u ng=12
xclocktracks slavetrack clockn slavetail vss sg13_lv_nmos w=4u l=0.13u ng=2
xclockholds slavehold clockp slavetail vss sg13_lv_nmos w=6u l=0.13u ng=3
xtracksp slaven masterp slavetrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xtracksn slavep mastern slavetrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xholdsp slaven slavep slavehold vss sg13_lv_nmos w=6u l=0.13u ng=3
xholdsn slavep slaven slavehold vss sg13_lv_nmos w=6u l=0.13u ng=3
xloadsp vdd slavep vss rppd w=0.5u l=4u b=0
xloadsn vdd slaven vss rppd w=0.5u l=4u b=0

* RESTORERS
xrestorei masterp mastern nbias i ib vdd vss fold_restore
xrestoreq slavep slaven nbias q qb vdd vss fold_restore

.ends fold_div
