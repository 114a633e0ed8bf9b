Line sensitivity of the reference current and vblo

* SUPPLY AND IDLE PORTS
* The supply comes up in 1 us, rests at vdd, falls to 0.9 vdd in 2 us and rests again. The
* reference can rest at zero current, so it is started by the ramp (uic) and not by an op.
vsup vdd 0 pwl(0 0 1u {vdd} 6u {vdd} 8u {0.9*vdd} 13u {0.9*vdd})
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

* Each value is the mean over the last 1 us of its plateau. A reference outside 3 to 25 uA
* at either supply fails the run with both figures at 1000 %.
.control
save v(vdd) v(xdut.vblo) @n.xdut.xbias.xnbig.nsg13_lv_nmos[ids]
tran 10n 13u 0 10n uic

* SETTLED VALUES
let iref = @n.xdut.xbias.xnbig.nsg13_lv_nmos[ids]
let vblo = v(xdut.vblo)
let high = (time ge 5u) * (time le 6u)
let low = (time ge 12u) * (time le 13u)
let ihigh = mean(iref*high)/mean(high)
let ilow = mean(iref*low)/mean(low)
let vhigh = mean(vblo*high)/mean(high)
let vlow = mean(vblo*low)/mean(low)
let supply = mean(v(vdd)*low)/mean(low)

* LINE FIGURES
let iref_line = 100*abs(ihigh - ilow)/ihigh
let vblo_line = 100*abs(vhigh - vlow)/vhigh
if ihigh lt 3e-6 or ihigh gt 25e-6 or ilow lt 3e-6 or ilow gt 25e-6
  let iref_line = 1000
  let vblo_line = 1000
end
let iref_ua = ihigh*1e6
let ilow_ua = ilow*1e6
echo "at $&supply V: iref $&ilow_ua uA, vblo $&vlow V"
echo "iref_line_pct = $&iref_line"
echo "vblo_line_pct = $&vblo_line"
echo "iref_ua = $&iref_ua"
echo "vblo_v = $&vhigh"
.endc
.end
