.subckt fold_gm in out vdd vss
xn out in vss vss sg13_lv_nmos w=50u l=0.3u ng=20   ; 2.5 times the unclamped inverter, 0.36 mA free at ss, 1.08 V, -40 C
xp out in vdd vdd sg13_lv_pmos w=140u l=0.3u ng=20  ; 2.8x the NMOS width centres the trip point
* The feedback resistor is drawn in eight bars. The model counts each bend, so these bars give an
* effective length of 189.97 um, the 100 kohm of the straight 190 um bar.
xrf out in vss rppd w=0.5u l=23.11u b=7 ps=0.18u   ; 100k self-bias puts the input pole near 1 MHz, far under the output pole
.ends fold_gm
