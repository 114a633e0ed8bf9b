.subckt fold_core rfp rfn lop lon yp yn ifp ifn nbias vdd vss
* INPUT COUPLING
xcinp rfp inp cap_cmim w=39u l=39u   ; 1.5 pF against about 0.7 pF of gate and Miller load, k_in 0.69
xcinn rfn inn cap_cmim w=39u l=39u

* TRANSCONDUCTORS
xclamp nbias vgm vdd vss fold_clamp
xgmp inp xp vgm vss fold_gm
xgmn inn xn vgm vss fold_gm

* FOLDING CAPACITORS
xc2p xp yp cap_cmim w=26u l=26u      ; 1 pF, an RF short against the 329 fF node
xc2n xn yn cap_cmim w=26u l=26u

* TUNING CAPACITORS
* They bring each extracted source node to 329 fF, so the tank is 1.5 kohm a side. The folded current
* swings the node through the tank while no switch conducts, and that swing sets IIP3.
xctp vss yp cap_cmim w=9u l=16u      ; 216 fF
xctn vss yn cap_cmim w=9u l=16u

xquad lop lon yp yn ifp ifn vss fold_quad
.ends fold_core
