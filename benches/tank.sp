Tank resonance with the full node capacitance, and the plan's gain expression
.include cells/fold_core.sp
.include cells/fold_mixer.sp
xdut rfp rfn loinp loinn ifp ifn vdd 0 fold_mixer
vdd vdd 0 {vdd}

* SOURCES, LO QUIET
vrfp erfp 0 dc 0 ac 0
vrfn erfn 0 dc 0 ac 0
rrfp erfp rfp 25
rrfn erfn rfn 25
rlop 0 loinp 25
rlon 0 loinn 25
xcifp ifp 0 cap_cmim w=25.8u l=25.8u
xcifn ifn 0 cap_cmim w=25.8u l=25.8u
iyp 0 xdut.yp dc 0 ac 0
iyn 0 xdut.yn dc 0 ac 0

* TANK ALONE
xtank tp tn 0 fold_tank
itp 0 tp dc 0 ac 0.5
itn 0 tn dc 0 ac -0.5

* TRANSCONDUCTOR ALONE, OUTPUT SHORTED FOR AC, ON THE CORE'S VIRTUAL SUPPLY
* The clamp feeds the inverters from vgm, not vdd; egm copies that node's level (its AC is
* common mode and near zero under the differential drive).
xgm gin gout gvdd 0 fold_gm
egm gvdd 0 xdut.xcore.vgm 0 1
vgin sgin 0 dc 0 ac 1
cgin sgin gin 1
cgout gout short 1
vshort short 0 dc 0

* LOAD ALONE
xload lp lp 0 fold_load
vload lp 0 dc 1

.control
set wr_singlescale
set wr_vecnames
op
let rl = 2 / -i(vload)

alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 401 1.5g 3.5g
let vrfr = real(v(rfp) - v(rfn))
let vrfi = imag(v(rfp) - v(rfn))
let vinr = real(v(xdut.xcore.inp) - v(xdut.xcore.inn))
let vini = imag(v(xdut.xcore.inp) - v(xdut.xcore.inn))
let ztr = real(v(tp))
let zti = imag(v(tp))
let gmr = real(i(vshort))
let gmi = imag(i(vshort))
let rl = vrfr * 0 + op1.rl
wrdata tank_drive.dat vrfr vrfi vinr vini ztr zti gmr gmi rl
echo "rl_ohm = $&op1.rl"
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0

alter @iyp[acmag] = 0.5
alter @iyn[acmag] = 0.5
alter @iyn[acphase] = 180
ac lin 401 1.5g 3.5g
let znr = real(v(xdut.yp) - v(xdut.yn))
let zni = imag(v(xdut.yp) - v(xdut.yn))
wrdata tank_node.dat znr zni
.endc
.end
