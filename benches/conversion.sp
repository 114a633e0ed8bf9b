Conversion gain, RF 2.41 GHz, LO 2.40 GHz, IF 10 MHz
.param frf=2.41g flo=2.40g
.param arf=3.162m   ; -40 dBm available: 6.32 mV differential EMF into 50 ohm
.param alo=0.316    ; 0 dBm available: 0.632 V differential EMF into 50 ohm

.include cells/fold_core.sp
.include cells/fold_tank.sp
.include cells/fold_load.sp
.include cells/fold_lobuf.sp
.include cells/fold_bias.sp
.include cells/fold_mixer.sp
xdut rfp rfn loinp loinn ifp ifn vdd 0 fold_mixer
vdd vdd 0 {vdd}

* SOURCES
vrfp erfp 0 dc 0 sin(0 {arf} {frf})
vrfn erfn 0 dc 0 sin(0 {-arf} {frf})
rrfp erfp rfp 25
rrfn erfn rfn 25
vlop elop 0 dc 0 sin(0 {alo} {flo})
vlon elon 0 dc 0 sin(0 {-alo} {flo})
rlop elop loinp 25
rlon elon loinn 25

* NEXT STAGE
xcifp ifp 0 cap_cmim w=25.8u l=25.8u
xcifn ifn 0 cap_cmim w=25.8u l=25.8u

* THRESHOLD OF A QUAD UNIT
* A diode-connected unit at 3.8 uA (0.1 uA times W/L) marks the gate voltage at which a switch
* starts to conduct; the window is the share of the LO period that the gate spends above it.
xvth vth vth 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
ivth 0 vth 3.8u

.control
set wr_singlescale
set wr_vecnames
tran 5p 300n 0 5p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let lop = v(xdut.lop)
let lon = v(xdut.lon)
let vth = v(vth)
wrdata conversion.dat vif vrf lop lon vth
.endc
.end
