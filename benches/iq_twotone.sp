I/Q two-tone intermodulation, RF 2.410 and 2.412 GHz at -30 dBm each, 2 x LO 4.80 GHz
.param flo2=4.80g
.param arf=10m   ; -30 dBm available for each tone
.param alo=0.316    ; 0 dBm available: 0.632 V differential EMF into 50 ohm

.include cells/fold_core_iq.sp
.include cells/fold_iq.sp
xdut rfp rfn lo2p lo2n ifip ifin ifqp ifqn vdd 0 fold_iq
vdd vdd 0 {vdd}

* SOURCES
vrfp erfp mrfp dc 0 sin(0 {arf} 2.410g)
vrf2p mrfp 0 dc 0 sin(0 {arf} 2.412g)
vrfn erfn mrfn dc 0 sin(0 {-arf} 2.410g)
vrf2n mrfn 0 dc 0 sin(0 {-arf} 2.412g)
rrfp erfp rfp 25
rrfn erfn rfn 25
vlo2p elo2p 0 dc 0 sin(0 {alo} {flo2})
vlo2n elo2n 0 dc 0 sin(0 {-alo} {flo2})
rlo2p elo2p lo2p 25
rlo2n elo2n lo2n 25

* NEXT STAGE
xcifip ifip 0 cap_cmim w=25.8u l=25.8u
xcifin ifin 0 cap_cmim w=25.8u l=25.8u
xcifqp ifqp 0 cap_cmim w=25.8u l=25.8u
xcifqn ifqn 0 cap_cmim w=25.8u l=25.8u

* The IF rings for about 200 ns after the LO starts, so one whole 2 MHz beat period is read from
* 200 ns and again from 300 ns. 500 ns holds whole periods of every tone and of the beat.
.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
tran 5p 800n 0 5p
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
wrdata twotone.dat vi vq vrf
.endc
.end
