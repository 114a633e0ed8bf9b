I/Q pair start-up: reference and divider tails from a supply ramp, then division as the LO ramps in
.param tramp=1u alo2=0 f2lo=4.80g tlo=30n held=0

* SUPPLY AND PORTS
vsup vdd 0 pwl(0 {held*vdd} {tramp} {vdd})
vgnd vss 0 0
rrfp 0 rfp 25
rrfn 0 rfn 25
blop elop 0 v = {alo2} * min(time / {tlo}, 1) * sin(2 * pi * {f2lo} * time)
blon elon 0 v = -{alo2} * min(time / {tlo}, 1) * sin(2 * pi * {f2lo} * time)
rlop elop lo2p 25
rlon elon lo2n 25
xcifip ifip vss cap_cmim w=25.8u l=25.8u
xcifin ifin vss cap_cmim w=25.8u l=25.8u
xcifqp ifqp vss cap_cmim w=25.8u l=25.8u
xcifqn ifqn vss cap_cmim w=25.8u l=25.8u

.include cells/fold_core_iq.sp
.include cells/fold_iq.sp
xdut rfp rfn lo2p lo2n ifip ifin ifqp ifqn vdd vss fold_iq
.nodeset v(xdut.nbias)=0.37 v(xdut.xbias.pgate)={vdd-0.6} v(xdut.xbias.nsrc)=0.12

* The reference current is read as the drop on its source resistor (net nsrc), and each latch's
* tail current as the sum of the drops on its two loads, so no device vector is needed.
.control
let worst = 0

* BIAS RAMP, LO AND RF QUIET
foreach ramp 1e-6 20e-6
  alterparam tramp=$ramp
  alterparam alo2=0
  reset
  save v(vdd) v(xdut.nbias) v(xdut.xbias.nsrc) v(xdut.xcore.vgm) v(xdut.xcore.hgate) v(xdut.xdiv.masterp) v(xdut.xdiv.mastern) v(xdut.xdiv.slavep) v(xdut.xdiv.slaven)
  let tstop = $ramp + 4e-6
  let tmax = $ramp/400 + 10e-9
  tran $&tmax $&tstop 0 $&tmax uic
  let last = length(time) - 1
  let reference = v(xdut.xbias.nsrc)
  let master = 2*v(vdd) - v(xdut.xdiv.masterp) - v(xdut.xdiv.mastern)
  let slave = 2*v(vdd) - v(xdut.xdiv.slavep) - v(xdut.xdiv.slaven)
  let outside = (abs(reference - reference[last]) gt 0.01*abs(reference[last]))
  let outside = outside + (abs(master - master[last]) gt 0.01*abs(master[last]))
  let outside = outside + (abs(slave - slave[last]) gt 0.01*abs(slave[last]))

  * CLAMP
  * The header gate sits a diode drop under vdd and an unclamped vgm follows vdd, so on the
  * slow ramp both track the supply by design. Their own settling is judged on the fast ramp.
  if $ramp lt 2e-6
    let vgm = v(xdut.xcore.vgm)
    let hgate = v(xdut.xcore.hgate)
    let outside = outside + (abs(vgm - vgm[last]) gt 0.01*abs(vgm[last]))
    let outside = outside + (abs(hgate - hgate[last]) gt 0.01*abs(hgate[last]))
  end
  let v90 = 0.9*v(vdd)[last]
  let t90 = vecmin(time + (v(vdd) lt v90))
  let tout = vecmax(time*(outside gt 0))
  let start = (tout - t90)*1e6
  if start lt 0
    let start = 0
  end

  * A dead reference or tail gives flat end values, so the run fails on them
  let drop_ref = reference[last]
  let drop_tail = master[last]
  if drop_ref lt 0.04
    let start = 1000
  end
  if drop_tail lt 0.1
    let start = 1000
  end
  echo "ramp $ramp s: settle $&start us, reference drop $&drop_ref V, master load drop $&drop_tail V"
  if start gt worst
    let worst = start
  end
  set worst = $&worst
  destroy all
  let worst = $worst
end

* DIVIDER ORDER AS THE LO RAMPS IN
* The supply and the reference start from the operating point, where the divider rests balanced,
* and the LO amplitude rises over 30 ns. The reference's live state is seeded, because the
* operating point can also find it at zero current.
alterparam held=1
alterparam alo2=0.316
reset
save v(vdd) v(xdut.i) v(xdut.q)
tran 2p 60n 0 2p
let half = 0.5 * v(vdd)[length(time) - 1]
let irise = 0
let irise6 = 0
let qrise = 0
meas tran irise when v(xdut.i)=$&half rise=1 td=50n
meas tran irise6 when v(xdut.i)=$&half rise=7 td=50n
meas tran qrise when v(xdut.q)=$&half rise=1 td=$&irise
let period = (irise6 - irise) / 6
let ratio = period * 4.80e9 / 2
let delay = 0
if period gt 0
  let delay = 360 * (qrise - irise) / period
end
echo "order_ratio = $&ratio"
echo "order_q_after_i_deg = $&delay"
if abs(ratio - 1) gt 0.001
  let worst = 1000
end
if abs(delay - 90) gt 10
  let worst = 1000
end
echo "start_us = $&worst"
.endc
.end
