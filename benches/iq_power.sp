I/Q pair supply power, LO running, RF quiet, with each block's share
.param f2lo=4.80g alo2=0.316

.include cells/fold_core_iq.sp
.include cells/fold_iq.sp

* WHOLE PAIR
xdut rfp rfn lo2p lo2n ifip ifin ifqp ifqn vdd 0 fold_iq
vdd vdd 0 {vdd}
rrfp 0 rfp 25
rrfn 0 rfn 25
vlop elop 0 dc 0 sin(0 {alo2} {f2lo})
vlon elon 0 dc 0 sin(0 {-alo2} {f2lo})
rlop elop lo2p 25
rlon elon lo2n 25
xcifip ifip 0 cap_cmim w=25.8u l=25.8u
xcifin ifin 0 cap_cmim w=25.8u l=25.8u
xcifqp ifqp 0 cap_cmim w=25.8u l=25.8u
xcifqn ifqn 0 cap_cmim w=25.8u l=25.8u

* SHARES
* A second copy, wired as fold_iq is, with one supply source for each block. Its total is
* printed beside the whole pair's so that a copy that drifts from fold_iq shows.
vcore vddcore 0 {vdd}
vdiv vdddiv 0 {vdd}
vgates vddgates 0 {vdd}
vbias vddbias 0 {vdd}
xscore srfp srfn slo0 slo90 slo180 slo270 syp syn sifip sifin sifqp sifqn snbias vddcore 0 fold_core_iq
xstank syp syn 0 fold_tank
xsloadi sifip sifin 0 fold_load
xsloadq sifqp sifqn 0 fold_load
xsdiv slo2p slo2n snbias si sib sq sqb vdddiv 0 fold_div
xslo25 si sib sq sqb slo0 slo90 slo180 slo270 vddgates 0 fold_lo25
xsbias svblo snbias vddbias 0 fold_bias
xswyp syp 0 cparasitic c=10f
xswyn syn 0 cparasitic c=10f
xswlo0 slo0 0 cparasitic c=10f
xswlo90 slo90 0 cparasitic c=10f
xswlo180 slo180 0 cparasitic c=10f
xswlo270 slo270 0 cparasitic c=10f
xswifip sifip 0 cparasitic c=10f
xswifin sifin 0 cparasitic c=10f
xswifqp sifqp 0 cparasitic c=10f
xswifqn sifqn 0 cparasitic c=10f
rsrfp 0 srfp 25
rsrfn 0 srfn 25
rslop elop slo2p 25
rslon elon slo2n 25
xscifip sifip 0 cap_cmim w=25.8u l=25.8u
xscifin sifin 0 cap_cmim w=25.8u l=25.8u
xscifqp sifqp 0 cap_cmim w=25.8u l=25.8u
xscifqn sifqn 0 cap_cmim w=25.8u l=25.8u

* 48 whole LO periods after 30 ns of settling
.control
tran 5p 50n 0 5p
let whole = -i(vdd) * v(vdd)
let corepart = -i(vcore) * v(vddcore)
let dividerpart = -i(vdiv) * v(vdddiv)
let gatespart = -i(vgates) * v(vddgates)
let referencepart = -i(vbias) * v(vddbias)
meas tran total avg whole from=30n to=50n
meas tran core avg corepart from=30n to=50n
meas tran divider avg dividerpart from=30n to=50n
meas tran gates avg gatespart from=30n to=50n
meas tran reference avg referencepart from=30n to=50n
let supply_mw = total * 1000
let core_mw = core * 1000
let divider_mw = divider * 1000
let gates_mw = gates * 1000
let reference_mw = reference * 1000
let shares_mw = core_mw + divider_mw + gates_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "core_mw = $&core_mw"
echo "divider_mw = $&divider_mw"
echo "gates_mw = $&gates_mw"
echo "reference_mw = $&reference_mw"
echo "shares_mw = $&shares_mw"
.endc
.end
