Supply power, LO running, RF quiet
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

* 144 whole LO periods after 40 ns of settling
.control
tran 5p 100n 0 5p
let supply = -i(vdd) * v(vdd)
meas tran watts avg supply from=40n to=100n
let milliwatts = watts * 1000
echo "supply_mw = $&milliwatts"
.endc
.end
