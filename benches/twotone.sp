Two-tone intermodulation, RF 2.410 and 2.412 GHz at -30 dBm each, LO 2.40 GHz
.param flo=2.40g alo=0.316
.param arf=10m   ; -30 dBm available for each tone

.include cells/fold_core.sp
.include cells/fold_mixer.sp
xdut rfp rfn loinp loinn ifp ifn vdd 0 fold_mixer
vdd vdd 0 {vdd}

* SOURCES
vrfp erfp mrfp dc 0 sin(0 {arf} 2.410g)
vrf2p mrfp 0 dc 0 sin(0 {arf} 2.412g)
vrfn erfn mrfn dc 0 sin(0 {-arf} 2.410g)
vrf2n mrfn 0 dc 0 sin(0 {-arf} 2.412g)
rrfp erfp rfp 25
rrfn erfn rfn 25
vlop elop 0 dc 0 sin(0 {alo} {flo})
vlon elon 0 dc 0 sin(0 {-alo} {flo})
rlop elop loinp 25
rlon elon loinn 25

* NEXT STAGE
xcifp ifp 0 cap_cmim w=25.8u l=25.8u
xcifn ifn 0 cap_cmim w=25.8u l=25.8u

* The conversion gain still drifts by about 0.3% over the 100 ns after the gain bench's settling, and
* that drift puts sidebands 56 dB under each fundamental, as large as the third-order products at this
* level. The products are therefore read over 500 ns after 200 ns, which holds whole periods of every tone.
.control
set wr_singlescale
set wr_vecnames
tran 5p 700n 0 5p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata twotone.dat vif vrf
.endc
.end
