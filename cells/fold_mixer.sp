.subckt fold_mixer rfp rfn loinp loinn ifp ifn vdd vss
xcore rfp rfn lop lon yp yn ifp ifn nbias vdd vss fold_core
xtank yp yn vss fold_tank
xload ifp ifn vss fold_load
xlobuf loinp loinn vblo lop lon vdd vss fold_lobuf
xbias vblo nbias vdd vss fold_bias

* ESTIMATED WIRE LOADS
* The routes outside the drawn core. Its own wiring comes from the extraction.
xwyp yp vss cparasitic c=10f           ; core to the tank
xwyn yn vss cparasitic c=10f
xwlop lop vss cparasitic c=10f         ; buffer to the core
xwlon lon vss cparasitic c=10f
xwifp ifp vss cparasitic c=10f         ; core to the loads and pins
xwifn ifn vss cparasitic c=10f
.ends fold_mixer
