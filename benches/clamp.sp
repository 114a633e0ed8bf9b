Transconductor clamp: inverter current, header drop and state, gm and k_in at the operating point

.include cells/fold_core.sp

* BLOCKS AS IN FOLD_MIXER
* The core has a supply source of its own so that its current can be read.
vsup vdd 0 {vdd}
vcore vdd vddcore 0
xcore rfp rfn lop lon yp yn ifp ifn nbias vddcore 0 fold_core
xtank yp yn 0 fold_tank
xload ifp ifn 0 fold_load
xlobuf loinp loinn vblo lop lon vdd 0 fold_lobuf
xbias vblo nbias vdd 0 fold_bias
xwyp yp 0 cparasitic c=10f
xwyn yn 0 cparasitic c=10f
xwlop lop 0 cparasitic c=10f
xwlon lon 0 cparasitic c=10f
xwifp ifp 0 cparasitic c=10f
xwifn ifn 0 cparasitic c=10f

* SOURCES AND NEXT STAGE
vrfp erfp 0 dc 0 ac 0.5
vrfn erfn 0 dc 0 ac 0.5 180
rrfp erfp rfp 25
rrfn erfn rfn 25
rlop 0 loinp 25
rlon 0 loinn 25
xcifp ifp 0 cap_cmim w=25.8u l=25.8u
xcifn ifn 0 cap_cmim w=25.8u l=25.8u

* SHORT-CIRCUIT PROBES
* For gm each inverter output gets 60 pF to ground (about 1 ohm at 2.41 GHz), so the AC current
* in vshortp is the transconductor's own short-circuit current. For k_in and the operating point
* they shrink to 2 um squares (6 fF), so the inverter sees its real load and Miller gain.
.param probe=2u
xshortp xcore.xp shortp cap_cmim w={probe} l={probe}
vshortp shortp 0 0
xshortn xcore.xn shortn cap_cmim w={probe} l={probe}
vshortn shortn 0 0
ivgm 0 xcore.vgm dc 0 ac 0

* REFERENCE CURRENT
* Iref is the drop on xrsrc over a bench copy of it. Each xcopy unit of the clamp is taken to
* carry Iref, although its drain sits higher than xndiode's, so the diode's share is overstated
* by some 10 %. That is a few tenths of a percent of an inverter's current.
iruler 0 ruler dc 10u
xruler ruler 0 0 rppd w=1u l=52u b=0

* FREE INVERTER
* A bench fold_gm straight on vdd shows what the inverter would draw without the clamp.
vfree vdd vddfree 0
xfree freein freeout vddfree 0 fold_gm

* THERMAL VOLTAGE
bthermal thermal 0 v = 8.617e-5 * (temper + 273.15)

.nodeset v(nbias)=0.37 v(xbias.pgate)={vdd-0.6} v(xbias.nsrc)=0.12

.control
let copies = 3
save v(vdd) v(xcore.vgm) v(xcore.hgate) v(xbias.nsrc) v(ruler) v(thermal) i(vcore) i(vfree)

* OPERATING POINT
op
let supply = v(vdd)
let iref = v(xbias.nsrc) / (v(ruler) / 10e-6)
let inverter = (i(vcore) - copies*iref) / 2
let drop = v(vdd) - v(xcore.vgm)
set supply = $&supply
set iref = $&iref
set inverter = $&inverter
set drop = $&drop
let pair = i(vcore) * v(vdd)
set pair = $&pair
let headgate = v(vdd) - v(xcore.hgate)
set headgate = $&headgate

* CLAMP STATE
* The header is taken as saturated, so that it holds the current, once it drops 4 kT/q, as a
* device in weak inversion does. Below that it is in triode and the inverter runs self-biased.
let clamped = drop gt 4*v(thermal)
set clamped = $&clamped
let free = i(vfree)
set free = $&free

* K_IN WITH THE REAL LOAD
* Differential drive, so the virtual supply carries no signal current. This k_in includes the
* Miller load of the inverter into C2 and the tank, as the tank bench reads it. With the outputs
* shorted below it is Cin/(Cin + Cgg) instead.
save v(rfp) v(rfn) v(xcore.inp) v(xcore.inn) v(xcore.vgm) i(vshortp)
ac lin 1 2.41g 2.41g
let kin = abs(v(xcore.inp) - v(xcore.inn)) / abs(v(rfp) - v(rfn))
set kin = $&kin

* VIRTUAL SUPPLY AT RF
alter vrfp acmag = 0
alter vrfn acmag = 0
alter @ivgm[acmag] = 1
ac lin 1 2.41g 2.41g
let vgmohm = abs(v(xcore.vgm))
set vgmohm = $&vgmohm

* GM WITH THE OUTPUT SHORTED
alterparam probe=200u
reset
save v(rfp) v(rfn) v(xcore.inp) v(xcore.inn) i(vshortp)
ac lin 1 2.41g 2.41g
let gm = -real(i(vshortp) / v(xcore.inp))
set gm = $&gm
let kinshort = abs(v(xcore.inp) - v(xcore.inn)) / abs(v(rfp) - v(rfn))
set kinshort = $&kinshort
let gmkin2 = $gm * $kin * $kin
set gmkin2 = $&gmkin2

let value = $inverter * 1e3
echo "inverter_ma = $&value"
let value = $pair * 1e3
echo "pair_mw = $&value"
let value = $drop * 1e3
echo "header_drop_mv = $&value"
let value = $headgate
echo "header_vsg_v = $&value"
let value = $free * 1e3
echo "free_ma = $&value"
echo "clamped = $clamped"
let value = $gm * 1e3
echo "gm_ms = $&value"
echo "k_in = $kin"
echo "k_in_shorted = $kinshort"
let value = $gmkin2 * 1e3
echo "gm_kin2_ms = $&value"
let value = $iref * 1e6
echo "iref_ua = $&value"
echo "vgm_ohm = $vgmohm"
.endc
.end
