.subckt fold_lobuf loinp loinn vblo lop lon vdd vss

* The second inverter trips well below the bias point of the first, so drvp is high for only about
* 40 % of the period. That duty caps the window at the fast corners, and the rounded edges set it at
* the slow ones. With a symmetric pair the window spread over the corners is about twice as large.
* drvp rests low at the operating point, so the output cap dumps charge onto vblo when the LO starts.
* The cap is kept small for that reason.

* PHASE P
xcinp loinp inp cap_cmim w=20u l=20u                   ; 600 fF, six times the inverter input
xn1p midp inp vss vss sg13_lv_nmos w=7u l=0.13u ng=2    ; 0.3 mA at tt, keeps drvp rail to rail at ss_cold
xp1p midp inp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8   ; wide PMOS lifts the bias point to 0.65 V at tt
xrfbp midp inp vss rppd w=0.5u l=40u b=0                ; 20 kohm, loop pole near 10 MHz with the input cap
xn2p drvp midp vss vss sg13_lv_nmos w=11u l=0.13u ng=2  ; strong pull-down, trip point below the midp bias
xp2p drvp midp vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ; weak pull-up, slows the rising edge
xrsp drvp shapep vss rppd w=1.5u l=1u b=0               ; 0.2 kohm, rounds the edges against the gate load
xcoutp shapep lop cap_cmim w=10u l=10u                  ; 150 fF, 2.5 times the gate load
xrbp vblo lop vss rppd w=0.5u l=40u b=0                 ; 20 kohm, bias time constant about 4 ns (10 LO periods)

* PHASE N
xcinn loinn inn cap_cmim w=20u l=20u
xn1n midn inn vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xp1n midn inn vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xrfbn midn inn vss rppd w=0.5u l=40u b=0
xn2n drvn midn vss vss sg13_lv_nmos w=11u l=0.13u ng=2
xp2n drvn midn vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
xrsn drvn shapen vss rppd w=1.5u l=1u b=0
xcoutn shapen lon cap_cmim w=10u l=10u
xrbn vblo lon vss rppd w=0.5u l=40u b=0

.ends fold_lobuf
