I/Q conversion gain, RF 2.41 GHz, 2 x LO 4.80 GHz, IF 10 MHz
.param frf=2.41g flo2=4.80g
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

* THRESHOLD OF AN OCTET UNIT
* A diode-connected unit at 1.92 uA (0.1 uA times W/L) marks the gate voltage at which a switch
* starts to conduct.
xvth vth vth 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
ivth 0 vth 1.92u

.control
* The divider runs within 2 ns and the I and Q amplitudes are within 1% of their final values
* by 8 ns, so the read window is 20 to 120 ns, one IF period.
set wr_singlescale
set wr_vecnames
tran 5p 120n 0 5p
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
let lo0 = v(xdut.lo0)
let lo90 = v(xdut.lo90)
let lo180 = v(xdut.lo180)
let lo270 = v(xdut.lo270)
let vth = v(vth)
wrdata iq_conversion.dat vi vq vrf lo0 lo90 lo180 lo270 vth
.endc
.end
