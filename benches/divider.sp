Divide-by-two with rail restorers, 2 x LO at 4.80 GHz and 0 dBm
.param flo2=4.80g alo2=0.316 gainp=1 gainn=1 phasep=0 phasen=0 acp=0 acn=0

* SUPPLIES
* The divider has its own source so that its power is read apart from the reference.
vdd vdd 0 {vdd}
vdiv vdddiv 0 {vdd}

* 2 X LO SOURCE
vlop elop 0 dc 0 ac {acp} sin(0 {alo2*gainp} {flo2} 0 0 {phasep})
vlon elon 0 dc 0 ac {acn} sin(0 {-alo2*gainn} {flo2} 0 0 {phasen})
rlop elop lo2p 25
rlon elon lo2n 25

* REFERENCE AND DIVIDER
xbias vblo nbias vdd 0 fold_bias
xdut lo2p lo2n nbias i ib q qb vdddiv 0 fold_div

* NEXT STAGE
vgates vddgates 0 {vdd}
xlo25 i ib q qb lo0 lo90 lo180 lo270 vddgates 0 fold_lo25
xoctet lo0 lo90 lo180 lo270 0 0 0 0 0 0 0 fold_octet
xwire0 lo0 0 cparasitic c=10f
xwire90 lo90 0 cparasitic c=10f
xwire180 lo180 0 cparasitic c=10f
xwire270 lo270 0 cparasitic c=10f

* The reference can also rest at zero current, so its live state is seeded. The divider's operating
* point is balanced and metastable, so one master output starts 50 mV above the other.
.nodeset v(nbias)=0.37 v(xbias.pgate)={vdd-0.6} v(xbias.nsrc)=0.12
.ic v(xdut.masterp)={vdd-0.1} v(xdut.mastern)={vdd-0.15}

.control
* COMMON-MODE REJECTION
* Rejection is the clock devices' gate-source swing under a differential input over that under a
* common input of the same size, |vgate / (vgate - vtail)| at 4.8 GHz, read on the master's tail.
alterparam acp=1
alterparam acn=1
reset
save v(xdut.clockp) v(xdut.mastertail)
ac lin 1 4.8g 4.8g
let across = v(xdut.clockp) - v(xdut.mastertail)
let rejection = abs(v(xdut.clockp)) / abs(across)
let cmrr_db = db(rejection)
echo "cmrr_db = $&cmrr_db"
destroy all
alterparam acp=0
alterparam acn=0
reset

* DIVISION AT THE CORNER
save v(i) v(q) v(vdd) i(vdiv) v(xdut.masterp) v(xdut.mastern) v(xdut.slavep) v(xdut.slaven)
tran 1p 30n 0 2p
let half = 0.5 * v(vdd)[0]
set halfway = $&half

* EDGES
* Eight output periods after 20 ns, timed from the first rise of i
meas tran irise when v(i)=$&half rise=1 td=20n
meas tran irise8 when v(i)=$&half rise=9 td=20n
meas tran ifall when v(i)=$&half fall=1 td=$&irise
meas tran qrise when v(q)=$&half rise=1 td=$&irise
meas tran qfall when v(q)=$&half fall=1 td=$&qrise
let period = (irise8 - irise) / 8
let fout_ghz = 1e-9 / period
let duty_i_pct = 100 * (ifall - irise) / period
let duty_q_pct = 100 * (qfall - qrise) / period
let q_after_i_deg = 360 * (qrise - irise) / period
echo "fout_ghz = $&fout_ghz"
echo "duty_i_pct = $&duty_i_pct"
echo "duty_q_pct = $&duty_q_pct"
echo "q_after_i_deg = $&q_after_i_deg"

* LATCH SWING
meas tran masterhigh max v(xdut.masterp) from=20n to=30n
meas tran masterlow min v(xdut.masterp) from=20n to=30n
let swing_mv = 1000 * (masterhigh - masterlow)
echo "swing_mv = $&swing_mv"

* SUPPLY AT THE CORNER
let supply = -i(vdiv) * v(vdd)
meas tran watts avg supply from=20n to=30n
let divider_mw = watts * 1000
echo "divider_mw = $&divider_mw"

* IMBALANCED SOURCE
* Amplitudes 0.25 dB up and down, phases 1.5 degrees either way
alterparam gainp = 1.0292
alterparam gainn = 0.9716
alterparam phasep = 1.5
alterparam phasen = -1.5
reset
tran 1p 30n 0 2p
meas tran irise when v(i)=$halfway rise=1 td=20n
meas tran irise8 when v(i)=$halfway rise=9 td=20n
meas tran qrise when v(q)=$halfway rise=1 td=$&irise
let period = (irise8 - irise) / 8
let unbalanced_q_after_i_deg = 360 * (qrise - irise) / period
echo "unbalanced_q_after_i_deg = $&unbalanced_q_after_i_deg"
alterparam gainp = 1
alterparam gainn = 1
alterparam phasep = 0
alterparam phasen = 0

* SUPPLY AT 1.2 V, 27 C
* The latches' share is their load drops, 2 vdd less both outputs, over each load.
alter vdd dc=1.2
alter vdiv dc=1.2
option temp=27
reset
tran 1p 20n 0 2p
let supply = -i(vdiv) * 1.2
meas tran watts_nominal avg supply from=10n to=20n
let divider_nominal_mw = watts_nominal * 1000
echo "divider_nominal_mw = $&divider_nominal_mw"
let drops = 4 * 1.2 - v(xdut.masterp) - v(xdut.mastern) - v(xdut.slavep) - v(xdut.slaven)
meas tran drop_nominal avg drops from=10n to=20n
echo "latch_drop_nominal = $&drop_nominal"
.endc
.end
