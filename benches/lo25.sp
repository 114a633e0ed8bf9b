Pulse gates, windows and gaps, LO 2.40 GHz
.param flo=2.40g
.param period={1/flo}
.param edge=40p

* SUPPLIES
vdd vdd 0 {vdd}
vgates vddgates 0 {vdd}

* DIVIDER OUTPUTS
* Each phase is a pulse through two inverters, the second sized as the divider's restorer output.
vsi si 0 pulse(0 {vdd} {0.00*period} {edge} {edge} {period/2-edge} {period})
vsq sq 0 pulse(0 {vdd} {0.25*period} {edge} {edge} {period/2-edge} {period})
vsib sib 0 pulse(0 {vdd} {0.50*period} {edge} {edge} {period/2-edge} {period})
vsqb sqb 0 pulse(0 {vdd} {0.75*period} {edge} {edge} {period/2-edge} {period})
xn1i mi si 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1i mi si vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2i i mi 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp2i i mi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1q mq sq 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1q mq sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2q q mq 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp2q q mq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1ib mib sib 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1ib mib sib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2ib ib mib 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp2ib ib mib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1qb mqb sqb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1qb mqb sqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2qb qb mqb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp2qb qb mqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* GATES AND THEIR LOAD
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
tran 1p 9n 0 1p
let start = 10 * 416.6667e-12
let stop = 20 * 416.6667e-12
let lo0 = v(lo0) - v(vth)
let lo90 = v(lo90) - v(vth)
let lo180 = v(lo180) - v(vth)
let lo270 = v(lo270) - v(vth)

* WINDOWS
let on = lo0 gt 0
meas tran share0 avg on from=$&start to=$&stop
let on = lo90 gt 0
meas tran share90 avg on from=$&start to=$&stop
let on = lo180 gt 0
meas tran share180 avg on from=$&start to=$&stop
let on = lo270 gt 0
meas tran share270 avg on from=$&start to=$&stop
let window_lo0_pct = 100 * share0
let window_lo90_pct = 100 * share90
let window_lo180_pct = 100 * share180
let window_lo270_pct = 100 * share270
echo "window_lo0_pct = $&window_lo0_pct"
echo "window_lo90_pct = $&window_lo90_pct"
echo "window_lo180_pct = $&window_lo180_pct"
echo "window_lo270_pct = $&window_lo270_pct"

* GAPS
* From the fall of each gate through the threshold to the rise of the next, over ten periods. Every
* crossing is preset to -1 before its measure, because a failed measure keeps its old value. A period
* in which a gate never crosses is skipped, and the gaps read 0 when no whole period is left.
let gapsum = vector(4) * 0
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
  meas tran up0 when lo0=0 rise=1 td=$&base
  if up0 > 0
    meas tran down0 when lo0=0 fall=1 td=$&up0
    meas tran up90 when lo90=0 rise=1 td=$&up0
  end
  if up90 > 0
    meas tran down90 when lo90=0 fall=1 td=$&up90
    meas tran up180 when lo180=0 rise=1 td=$&up90
  end
  if up180 > 0
    meas tran down180 when lo180=0 fall=1 td=$&up180
    meas tran up270 when lo270=0 rise=1 td=$&up180
  end
  if up270 > 0
    meas tran down270 when lo270=0 fall=1 td=$&up270
    meas tran next0 when lo0=0 rise=1 td=$&up270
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
    let gapsum = gapsum + gap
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
let gap_0_90_ps = gapsum[0] / counted * 1e12
let gap_90_180_ps = gapsum[1] / counted * 1e12
let gap_180_270_ps = gapsum[2] / counted * 1e12
let gap_270_0_ps = gapsum[3] / counted * 1e12
let gap_min_ps = gapmin * 1e12
echo "gap_periods = $&periods"
echo "gap_0_90_ps = $&gap_0_90_ps"
echo "gap_90_180_ps = $&gap_90_180_ps"
echo "gap_180_270_ps = $&gap_180_270_ps"
echo "gap_270_0_ps = $&gap_270_0_ps"
echo "gap_min_ps = $&gap_min_ps"

* POWER OF THE GATES
let supply = -i(vgates) * v(vddgates)
meas tran watts avg supply from=$&start to=$&stop
let lo25_mw = watts * 1000
echo "lo25_mw = $&lo25_mw"
.endc
.end
