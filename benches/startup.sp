fold_bias start-up from a supply ramp
.param tramp=1u

* SUPPLY AND IDLE PORTS
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vgnd vss 0 0
vrfp rfsp 0 0
vrfn rfsn 0 0
rrfp rfsp rfp 25
rrfn rfsn rfn 25
vlop losp 0 0
vlon losn 0 0
rlop losp loinp 25
rlon losn loinn 25
xloadp ifp vss cap_cmim w=25.8u l=25.8u
xloadn ifn vss cap_cmim w=25.8u l=25.8u

.include cells/fold_core.sp
.include cells/fold_mixer.sp
xdut rfp rfn loinp loinn ifp ifn vdd vss fold_mixer

* Iref = Vr/Rs with Vr = Vgs(xndiode) - Vgs(xnbig), about 2*n*Vt*ln(8) in moderate inversion
* (n = 1.3, 0.11 to 0.19 V over corners) and Rs = 12.2 to 15.0 kohm, so about 7 to 15 uA
* (5.1 to 14.9 uA simulated). A final current outside 3 to 25 uA, or xstart still on at
* the end, fails the run with start_us = 1000.
.control
let worst = 0
let released = -10
foreach ramp 1e-6 20e-6
  alterparam tramp=$ramp
  reset
  save v(vdd) v(xdut.vblo) v(xdut.xcore.vgm) v(xdut.xcore.hgate)
  save @n.xdut.xbias.xnbig.nsg13_lv_nmos[ids] @n.xdut.xbias.xstart.nsg13_lv_nmos[ids]
  save @n.xdut.xbias.xstart.nsg13_lv_nmos[vgs] @n.xdut.xbias.xstart.nsg13_lv_nmos[vth]
  let tstop = $ramp + 8e-6
  let tmax = $ramp/400 + 10e-9
  tran $&tmax $&tstop 0 $&tmax uic

  * SETTLING
  * Iref and vblo move by under 1 % over the last 10 % of the ramp (xnbig is cascoded),
  * so the 20 us ramp settles as it reaches 90 % and the 1 us ramp sets start_us.
  let last = length(time) - 1
  let iref = @n.xdut.xbias.xnbig.nsg13_lv_nmos[ids]
  let vblo = v(xdut.vblo)
  let ifinal = iref[last]
  let vfinal = vblo[last]
  let v90 = 0.9*v(vdd)[last]
  let t90 = vecmin(time + (v(vdd) lt v90))
  let outside = (abs(iref - ifinal) gt 0.01*abs(ifinal)) + (abs(vblo - vfinal) gt 0.01*abs(vfinal))

  * CLAMP
  * The header gate sits a diode drop under vdd and an unclamped vgm follows vdd, so on the
  * slow ramp both track the supply by design. Their own settling is judged on the fast ramp.
  if $ramp lt 2e-6
    let vgm = v(xdut.xcore.vgm)
    let hgate = v(xdut.xcore.hgate)
    let outside = outside + (abs(vgm - vgm[last]) gt 0.01*abs(vgm[last]))
    let outside = outside + (abs(hgate - hgate[last]) gt 0.01*abs(hgate[last]))
  end
  let tout = vecmax(time*(outside gt 0))
  let start = (tout - t90)*1e6
  if start lt 0
    let start = 0
  end

  * FINAL STATE CHECKS
  let istart = @n.xdut.xbias.xstart.nsg13_lv_nmos[ids]
  let drive = @n.xdut.xbias.xstart.nsg13_lv_nmos[vgs] - @n.xdut.xbias.xstart.nsg13_lv_nmos[vth]
  if ifinal lt 3e-6
    let start = 1000
  end
  if ifinal gt 25e-6
    let start = 1000
  end
  if abs(istart[last]) gt 0.01*ifinal
    let start = 1000
  end
  if drive[last] gt -0.1
    let start = 1000
  end
  let dfinal = drive[last]
  echo "ramp $ramp s: settle $&start us, iref $&ifinal A, vblo $&vfinal V, xstart drive $&dfinal V"
  if start gt worst
    let worst = start
  end
  if dfinal gt released
    let released = dfinal
  end
  let iref_ua = ifinal*1e6
  let vblo_v = vfinal
  set iref_ua = $&iref_ua
  set vblo_v = $&vblo_v
  set worst = $&worst
  set released = $&released
  destroy all
  let worst = $worst
  let released = $released
end
echo "start_us = $worst"
echo "iref_ua = $iref_ua"
echo "vblo_v = $vblo_v"
echo "start_drive_v = $released"
.endc
.end
