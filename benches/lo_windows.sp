LO path windows, 2 x LO 4.80 GHz at 0 dBm, divider and gates into the octet's gate load
.param flo2=4.80g
.param alo=0.316    ; 0 dBm available: 0.632 V differential EMF into 50 ohm

* SUPPLIES
vdd vdd 0 {vdd}

* 2 X LO SOURCE
vlo2p elo2p 0 dc 0 sin(0 {alo} {flo2})
vlo2n elo2n 0 dc 0 sin(0 {-alo} {flo2})
rlo2p elo2p lo2p 25
rlo2n elo2n lo2n 25

* REFERENCE, DIVIDER AND GATES
xbias vblo nbias vdd 0 fold_bias
xdiv lo2p lo2n nbias i ib q qb vdd 0 fold_div
xlo25 i ib q qb lo0 lo90 lo180 lo270 vdd 0 fold_lo25

* GATE LOAD
* The octet's switches see grounded channels, which gives each gate the octet's own load with no RF path.
xoctet lo0 lo90 lo180 lo270 0 0 0 0 0 0 0 fold_octet
xwire0 lo0 0 cparasitic c=10f
xwire90 lo90 0 cparasitic c=10f
xwire180 lo180 0 cparasitic c=10f
xwire270 lo270 0 cparasitic c=10f

* THRESHOLD OF AN OCTET UNIT
xvth vth vth 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
ivth 0 vth 1.92u

* The reference can also rest at zero current, so its live state is seeded. The divider's operating
* point is balanced and metastable, so one master output starts 50 mV above the other.
.nodeset v(nbias)=0.37 v(xbias.pgate)={vdd-0.6} v(xbias.nsrc)=0.12
.ic v(xdiv.masterp)={vdd-0.1} v(xdiv.mastern)={vdd-0.15}

* The divider settles within about 5 ns, so ten LO periods are read from 6 ns.
.control
save v(lo0) v(lo90) v(lo180) v(lo270) v(vth)
set wr_singlescale
set wr_vecnames
tran 1p 10.5n 0 1p
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
let vth = v(vth)
wrdata lo.dat lo0 lo90 lo180 lo270 vth
.endc
.end
