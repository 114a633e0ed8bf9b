I/Q gain flatness, one tone, LO 10 MHz below
.param frf=2.40g
.param flo2={2*(frf-10meg)}
.param arf=3.162m   ; -40 dBm available: 6.32 mV differential EMF into 50 ohm
.param alo=0.316    ; 0 dBm available: 0.632 V differential EMF into 50 ohm

.include cells/fold_core_iq.sp
.include cells/fold_iq.sp
xdut rfp rfn lo2p lo2n ifip ifin ifqp ifqn vdd 0 fold_iq
vdd vdd 0 {vdd}

* SOURCES
vrfp erfp 0 dc 0 sin(0 {arf} {frf})
vrfn erfn 0 dc 0 sin(0 {-arf} {frf})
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

* The tone is read over one IF period after 20 ns, as the conversion bench is. The flatness bench
* writes one copy of this deck for each tone, with its own frf and its own table.
.control
set wr_singlescale
set wr_vecnames
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
tran 5p 120n 0 5p
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
wrdata iq_flatness.dat vi vq vrf
.endc
.end
