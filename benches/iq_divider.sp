Divider order and ratio at the band edges and with low drive
.param flo2=4.0g alo2=0.316

* SUPPLIES
vdd vdd 0 {vdd}
vdiv vdddiv 0 {vdd}

* 2 X LO SOURCE
vlop elop 0 dc 0 sin(0 {alo2} {flo2})
vlon elon 0 dc 0 sin(0 {-alo2} {flo2})
rlop elop lo2p 25
rlon elon lo2n 25

* REFERENCE AND DIVIDER
xbias vblo nbias vdd 0 fold_bias
xdut lo2p lo2n nbias i ib q qb vdddiv 0 fold_div

* NEXT STAGE
vgates vddgates 0 {vdd}
xlo25 i ib q qb lo0 lo90 lo180 lo270 vddgates 0 fold_lo25
xoctet lo0 lo90 lo180 lo270 0 0 0 0 0 0 0 fold_octet
xwire0 lo0 0 cparasitic c=10f
xwire90 lo90 0 cparasitic c=10f
xwire180 lo180 0 cparasitic c=10f
xwire270 lo270 0 cparasitic c=10f

* The reference can also rest at zero current, so its live state is seeded. The divider's operating
* point is balanced and metastable, so one master output starts 50 mV above the other.
.nodeset v(nbias)=0.37 v(xbias.pgate)={vdd-0.6} v(xbias.nsrc)=0.12
.ic v(xdut.masterp)={vdd-0.1} v(xdut.mastern)={vdd-0.15}

* The points are 4.0 and 6.0 GHz at 0 dBm, then 4.80 and 4.96 GHz at -6 dBm. A point passes with
* the output at half the input within 0.1 % (a free-running divider can come within 1 %), both duty
* cycles at 50 +- 5 % and q rising 90 +- 10 degrees after i. Six output periods are read after 8 ns, when the
* divider has settled (about 5 ns from the start of the LO). A measure that finds no edge is left at zero,
* which fails its point.
.control
save v(i) v(q) v(vdd)
set passed = 1
set index = 1
foreach frequency 4.0e9 6.0e9 4.80e9 4.96e9
  alterparam flo2 = $frequency
  if $index gt 2
    alterparam alo2 = 0.158
  else
    alterparam alo2 = 0.316
  end
  reset
  tran 1p 14n 0 2p
  let half = 0.5 * v(vdd)[0]

  * EDGES
  let irise = 0
  let irise6 = 0
  let ifall = 0
  let qrise = 0
  let qfall = 0
  meas tran irise when v(i)=$&half rise=1 td=8n
  meas tran irise6 when v(i)=$&half rise=7 td=8n
  meas tran ifall when v(i)=$&half fall=1 td=$&irise
  meas tran qrise when v(q)=$&half rise=1 td=$&irise
  meas tran qfall when v(q)=$&half fall=1 td=$&qrise

  * FIGURES
  let period = (irise6 - irise) / 6
  let ratio = 0
  let duty_i = 0
  let duty_q = 0
  let delay = 0
  if period gt 0
    let ratio = period * $frequency / 2
    let duty_i = 100 * (ifall - irise) / period
    let duty_q = 100 * (qfall - qrise) / period
    let delay = 360 * (qrise - irise) / period
  end
  echo "point{$index}_ratio = $&ratio"
  echo "point{$index}_duty_i_pct = $&duty_i"
  echo "point{$index}_duty_q_pct = $&duty_q"
  echo "point{$index}_q_after_i_deg = $&delay"

  * VERDICT
  if abs(ratio - 1) gt 0.001
    set passed = 0
  end
  if abs(duty_i - 50) gt 5
    set passed = 0
  end
  if abs(duty_q - 50) gt 5
    set passed = 0
  end
  if abs(delay - 90) gt 10
    set passed = 0
  end
  let next = $index + 1
  set index = "$&next"
end
echo "iq_divider = $passed"
.endc
.end
