Divider sensitivity, least 2 x LO power that divides in order, 3 to 7 GHz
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

.nodeset v(nbias)=0.37 v(xbias.pgate)={vdd-0.6} v(xbias.nsrc)=0.12
.ic v(xdut.masterp)={vdd-0.1} v(xdut.mastern)={vdd-0.15}

* A power passes when the divider is locked and in order: the output period over six periods after
* 8 ns within 0.1 % of two input periods, and q 90 +- 10 degrees after i. 1 % would also pass a
* divider that runs free near half the input (0.2 % off at ss_cold, 3 GHz, -40 dBm). The restorers'
* duty is no test of division and is printed at the top power alone. Seven halvings of -40 to +6 dBm leave the least power within 0.4 dB. The amplitude is
* the EMF of each side, 0.316 V at 0 dBm available.
.control
save v(i) v(q) v(vdd)
foreach frequency 3.0e9 3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9 6.5e9 7.0e9
  alterparam flo2 = $frequency
  set low = -40
  set high = 6
  set found = 0
  set step = 0
  set topduty = 0
  * the top first, then seven halvings between low and high
  while $step lt 8
    if $step eq 0
      let power = $high
    else
      let power = ($low + $high) / 2
    end
    let amplitude = 0.316228 * 10^(power / 20)
    alterparam alo2 = $&amplitude
    reset
    tran 1p 14n 0 2p
    let half = 0.5 * v(vdd)[0]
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
    let period = (irise6 - irise) / 6
    let passed = 0
    if period gt 0
      let ratio = period * $frequency / 2
      let duty_i = 100 * (ifall - irise) / period
      let duty_q = 100 * (qfall - qrise) / period
      let delay = 360 * (qrise - irise) / period
      let passed = (abs(ratio - 1) le 0.001) & (abs(delay - 90) le 10)
    end
    set powerword = $&power
    if $step eq 0
      if period gt 0
        set topduty = $&duty_i
      end
      if passed
        set found = 1
      else
        set step = 8
      end
    else
      if passed
        set high = $powerword
      else
        set low = $powerword
      end
    end
    let next = $step + 1
    set step = "$&next"
    destroy all
  end
  let megahertz = $frequency / 1e6
  set name = $&megahertz
  echo "top_duty_i_{$name}mhz_pct = $topduty"
  if $found eq 1
    echo "least_dbm_{$name}mhz = $high"
  else
    echo "least_dbm_{$name}mhz = 99"
  end
end
.endc
.end
