.subckt fold_core_iq rfp rfn lo0 lo90 lo180 lo270 yp yn ifip ifin ifqp ifqn nbias vdd vss
* INPUT COUPLING
xcinp rfp inp cap_cmim w=48u l=48u
xcinn rfn inn cap_cmim w=48u l=48u

* TRANSCONDUCTORS
xclamp nbias hgate vgm vdd vss fold_clamp
xgmp inp xp vgm vss fold_gm
xgmn inn xn vgm vss fold_gm

* FOLDING CAPACITORS
xc2p xp yp cap_cmim w=26u l=26u
xc2n xn yn cap_cmim w=26u l=26u

* TUNING CAPACITORS
* With the wire loads below they bring each source node to the single core's 329 fF, so the
* shared tank stays at 12.65 nH. The octet loads the node about as much as the quad did.
xctp vss yp cap_cmim w=7.3u l=14u   ; 153 fF
xctn vss yn cap_cmim w=7.3u l=14u

xoctet lo0 lo90 lo180 lo270 yp yn ifip ifin ifqp ifqn vss fold_octet

* ESTIMATED WIRE LOADS
* The single core's extraction added about 43 fF a side to its schematic node, so these carry
* that share until the I/Q core is drawn.
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwyp yp vss cparasitic c=20f
xwyn yn vss cparasitic c=20f
.ends fold_core_iq
