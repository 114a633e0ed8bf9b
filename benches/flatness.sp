Gain flatness, RF 2.40, 2.44 and 2.48 GHz, LO 10 MHz below
.param frf=2.40g
.param flo={frf-10meg}
.param arf=3.162m
.param alo=0.316

.include cells/fold_core.sp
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

* One IF period after 100 ns of settling holds whole periods of every tone
.control
set wr_singlescale
set wr_vecnames
let index = 1
foreach rf 2.40g 2.44g 2.48g
  alterparam frf = $rf
  reset
  tran 5p 200n 0 5p
  let vif = v(ifp) - v(ifn)
  let vrf = v(rfp) - v(rfn)
  wrdata flatness{$&index}.dat vif vrf
  let index = index + 1
end
.endc
.end
