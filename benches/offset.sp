IF offset, LO running, RF quiet
.param flo=2.40g alo=0.316

.include cells/fold_core.sp
.include cells/fold_mixer.sp
xdut rfp rfn loinp loinn ifp ifn vdd 0 fold_mixer
vdd vdd 0 {vdd}

* SOURCES
rrfp 0 rfp 25
rrfn 0 rfn 25
vlop elop 0 dc 0 sin(0 {alo} {flo})
vlon elon 0 dc 0 sin(0 {-alo} {flo})
rlop elop loinp 25
rlon elon loinn 25

* NEXT STAGE
xcifp ifp 0 cap_cmim w=25.8u l=25.8u
xcifn ifn 0 cap_cmim w=25.8u l=25.8u

* 120 whole LO periods after 100 ns of settling
.control
tran 5p 150n 0 5p
let vout = v(ifp) - v(ifn)
meas tran offset avg vout from=100n to=150n
let millivolts = offset * 1000
echo "offset_mv = $&millivolts"
.endc
.end
