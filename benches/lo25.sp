Restorers and pulse gates, windows and gaps, LO 2.40 GHz
.param flo=2.40g
.param period={1/flo}
.param edge=30p
.param swing=0.3

* SUPPLIES
vdd vdd 0 {vdd}
vrestore vddrestore 0 {vdd}
vgates vddgates 0 {vdd}

* REFERENCE
xbias vblo nbias vdd 0 fold_bias

* LATCH OUTPUTS
* Each side is a pulse between vdd and vdd - swing behind 1 kohm of rppd, the latch load.
vsmp smp 0 pulse({vdd-swing} {vdd} {0.00*period} {edge} {edge} {period/2-edge} {period})
vsmn smn 0 pulse({vdd} {vdd-swing} {0.00*period} {edge} {edge} {period/2-edge} {period})
vssp ssp 0 pulse({vdd-swing} {vdd} {0.25*period} {edge} {edge} {period/2-edge} {period})
vssn ssn 0 pulse({vdd} {vdd-swing} {0.25*period} {edge} {edge} {period/2-edge} {period})
xrmp smp masterp 0 rppd w=1u l=3.5u b=0
xrmn smn mastern 0 rppd w=1u l=3.5u b=0
xrsp ssp slavep 0 rppd w=1u l=3.5u b=0
xrsn ssn slaven 0 rppd w=1u l=3.5u b=0

* RESTORERS, GATES AND THEIR LOAD
xrestorei masterp mastern nbias i ib vddrestore 0 fold_restore
xrestoreq slavep slaven nbias q qb vddrestore 0 fold_restore
xdut i ib q qb lo0 lo90 lo180 lo270 vddgates 0 fold_lo25
xoctet lo0 lo90 lo180 lo270 0 0 0 0 0 0 0 fold_octet
xwire0 lo0 0 cparasitic c=10f
xwire90 lo90 0 cparasitic c=10f
xwire180 lo180 0 cparasitic c=10f
xwire270 lo270 0 cparasitic c=10f

* THRESHOLD OF AN OCTET UNIT
xvth vth vth 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
ivth 0 vth 1.92u

.control
set wr_singlescale
set wr_vecnames
save lo0 lo90 lo180 lo270 vth i vddrestore vddgates vrestore#branch vgates#branch
tran 1p 9n 0 1p
let start = 10 * 416.6667e-12
let stop = 20 * 416.6667e-12
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
let vth = v(vth)
wrdata lo.dat lo0 lo90 lo180 lo270 vth
let over0 = lo0 - vth
let over90 = lo90 - vth
let over180 = lo180 - vth
let over270 = lo270 - vth

* WINDOWS AND GAPS
* Each gate's rise and fall through the threshold, and the next gate's rise, over ten periods. Every
* crossing is preset to -1 before its measure, because a failed measure keeps its old value. A period
* in which a gate never crosses is skipped, and every figure reads 0 when no whole period is left.
let gapsum = vector(4) * 0
let widthsum = vector(4) * 0
let gapmin = 1
let counted = 0
let k = 0
while k < 10
  let base = start + k * 416.6667e-12
  let up0 = -1
  let down0 = -1
  let up90 = -1
  let down90 = -1
  let up180 = -1
  let down180 = -1
  let up270 = -1
  let down270 = -1
  let next0 = -1
  meas tran up0 when over0=0 rise=1 td=$&base
  if up0 > 0
    meas tran down0 when over0=0 fall=1 td=$&up0
    meas tran up90 when over90=0 rise=1 td=$&up0
  end
  if up90 > 0
    meas tran down90 when over90=0 fall=1 td=$&up90
    meas tran up180 when over180=0 rise=1 td=$&up90
  end
  if up180 > 0
    meas tran down180 when over180=0 fall=1 td=$&up180
    meas tran up270 when over270=0 rise=1 td=$&up180
  end
  if up270 > 0
    meas tran down270 when over270=0 fall=1 td=$&up270
    meas tran next0 when over0=0 rise=1 td=$&up270
  end
  let found = vector(9)
  let found[0] = up0
  let found[1] = down0
  let found[2] = up90
  let found[3] = down90
  let found[4] = up180
  let found[5] = down180
  let found[6] = up270
  let found[7] = down270
  let found[8] = next0
  if vecmin(found) > 0
    let gap = vector(4)
    let gap[0] = up90 - down0
    let gap[1] = up180 - down90
    let gap[2] = up270 - down180
    let gap[3] = next0 - down270
    let width = vector(4)
    let width[0] = down0 - up0
    let width[1] = down90 - up90
    let width[2] = down180 - up180
    let width[3] = down270 - up270
    let gapsum = gapsum + gap
    let widthsum = widthsum + width
    let counted = counted + 1
    if vecmin(gap) < gapmin
      let gapmin = vecmin(gap)
    end
  end
  let k = k + 1
end
let periods = counted
if counted < 1
  let counted = 1
  let gapmin = 0
end
let window_lo0_pct = widthsum[0] / counted / 416.6667e-12 * 100
let window_lo90_pct = widthsum[1] / counted / 416.6667e-12 * 100
let window_lo180_pct = widthsum[2] / counted / 416.6667e-12 * 100
let window_lo270_pct = widthsum[3] / counted / 416.6667e-12 * 100
let gap_0_90_ps = gapsum[0] / counted * 1e12
let gap_90_180_ps = gapsum[1] / counted * 1e12
let gap_180_270_ps = gapsum[2] / counted * 1e12
let gap_270_0_ps = gapsum[3] / counted * 1e12
let gap_min_ps = gapmin * 1e12
echo "gate_periods = $&periods"
echo "window_lo0_pct = $&window_lo0_pct"
echo "window_lo90_pct = $&window_lo90_pct"
echo "window_lo180_pct = $&window_lo180_pct"
echo "window_lo270_pct = $&window_lo270_pct"
echo "gap_0_90_ps = $&gap_0_90_ps"
echo "gap_90_180_ps = $&gap_90_180_ps"
echo "gap_180_270_ps = $&gap_180_270_ps"
echo "gap_270_0_ps = $&gap_270_0_ps"
echo "gap_min_ps = $&gap_min_ps"

* DUTY OF I
let half = v(vddrestore) / 2
let ilevel = v(i) - half
let dutysum = 0
let dutycount = 0
let k = 0
while k < 10
  let base = start + k * 416.6667e-12
  let irise = -1
  let ifall = -1
  let inext = -1
  meas tran irise when ilevel=0 rise=1 td=$&base
  if irise > 0
    meas tran ifall when ilevel=0 fall=1 td=$&irise
  end
  if ifall > 0
    meas tran inext when ilevel=0 rise=1 td=$&ifall
  end
  if inext > 0
    let dutysum = dutysum + (ifall - irise) / (inext - irise)
    let dutycount = dutycount + 1
  end
  let k = k + 1
end
if dutycount < 1
  let dutycount = 1
end
let duty_i_pct = dutysum / dutycount * 100
echo "duty_i_pct = $&duty_i_pct"

* POWER
let restorers = -i(vrestore) * v(vddrestore)
let gates = -i(vgates) * v(vddgates)
meas tran restorewatts avg restorers from=$&start to=$&stop
meas tran gatewatts avg gates from=$&start to=$&stop
let restore_mw = restorewatts * 1000
let lo25_mw = gatewatts * 1000
echo "restore_mw = $&restore_mw"
echo "lo25_mw = $&lo25_mw"
.endc
.end
