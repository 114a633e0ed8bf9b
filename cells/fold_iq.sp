.subckt fold_iq rfp rfn lo2p lo2n ifip ifin ifqp ifqn vdd vss
xcore rfp rfn lo0 lo90 lo180 lo270 yp yn ifip ifin ifqp ifqn nbias vdd vss fold_core_iq
xtank yp yn vss fold_tank
xloadi ifip ifin vss fold_load
xloadq ifqp ifqn vss fold_load
xdiv lo2p lo2n nbias i ib q qb vdd vss fold_div
xlo25 i ib q qb lo0 lo90 lo180 lo270 vdd vss fold_lo25
xbias vblo nbias vdd vss fold_bias

* ESTIMATED WIRE LOADS
xwyp yp vss cparasitic c=10f         ; core to the tank
xwyn yn vss cparasitic c=10f
xwlo0 lo0 vss cparasitic c=10f       ; gates to the octet
xwlo90 lo90 vss cparasitic c=10f
xwlo180 lo180 vss cparasitic c=10f
xwlo270 lo270 vss cparasitic c=10f
xwifip ifip vss cparasitic c=10f     ; octet to the loads and pins
xwifin ifin vss cparasitic c=10f
xwifqp ifqp vss cparasitic c=10f
xwifqn ifqn vss cparasitic c=10f
.ends fold_iq
