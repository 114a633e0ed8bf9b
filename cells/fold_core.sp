.subckt fold_core rfp rfn lop lon yp yn ifp ifn nbias vdd vss
* INPUT COUPLING
xcinp rfp inp cap_cmim w=48u l=48u   ; 3.5 pF against about 1 pF of gate and Miller load, k_in 0.77
xcinn rfn inn cap_cmim w=48u l=48u

* TRANSCONDUCTORS
xclamp nbias hgate vgm vdd vss fold_clamp
xgmp inp xp vgm vss fold_gm
xgmn inn xn vgm vss fold_gm

* FOLDING CAPACITORS
xc2p xp yp cap_cmim w=26u l=26u      ; 1 pF, an RF short against the 329 fF node
xc2n xn yn cap_cmim w=26u l=26u

* TUNING CAPACITORS
* They bring each extracted source node to 329 fF, so the tank is 1.5 kohm a side. The folded current
* swings the node through the tank while no switch conducts, and that swing sets IIP3. The schematic
* node reads 287 fF in the tank bench at tt, and the extraction adds about 43 fF a side.
xctp vss yp cap_cmim w=7u l=14u      ; 147 fF
xctn vss yn cap_cmim w=7u l=14u

xquad lop lon yp yn ifp ifn vss fold_quad
.ends fold_core
