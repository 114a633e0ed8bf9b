.subckt fold_mixer rfp rfn loinp loinn ifp ifn vdd vss
xcore rfp rfn lop lon yp yn ifp ifn vdd vss fold_core
xtank yp yn vss fold_tank
xload ifp ifn vss fold_load
xlobuf loinp loinn vblo lop lon vdd vss fold_lobuf
xbias vblo vdd vss fold_bias

* ESTIMATED WIRE LOADS
* Removed once fold_core is drawn and extracted. xp and xn are inside the core, so they are
* reached by their hierarchical names.
xwxp xcore.xp vss cparasitic c=10f     ; inverter drains to C2
xwxn xcore.xn vss cparasitic c=10f
xwinp xcore.inp vss cparasitic c=5f    ; Cin to gates
xwinn xcore.inn vss cparasitic c=5f
xwyp yp vss cparasitic c=25f           ; C2, quad sources and the route out to the tank
xwyn yn vss cparasitic c=25f
xwlop lop vss cparasitic c=10f         ; buffer to quad gates
xwlon lon vss cparasitic c=10f
xwifp ifp vss cparasitic c=15f         ; quad drains to loads and pins
xwifn ifn vss cparasitic c=15f
.ends fold_mixer
