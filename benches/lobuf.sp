LO buffer testbench

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* LO SOURCE
vsourcep sourcep 0 dc 0 sin(0 0.316 2.4g)
vsourcen sourcen 0 dc 0 sin(0 -0.316 2.4g)
rsourcep sourcep loinp 25
rsourcen sourcen loinn 25

* GATE BIAS
* Stands in for the bias block, which tracks the quad threshold. vblo is 0.2 V at tt, 0.25 V at ss_cold
* and 0.12 V at ff_hot, and follows v(threshold) linearly in between for the supply and temperature crossings.
* The clamp keeps vblo sane while the operating point iterates.
bbias biassource 0 v = 0.2 + (v(threshold) > 0.398 ? 0.05/0.102 : 0.08/0.130)*(min(max(v(threshold), 0.2), 0.6) - 0.398)
rbias biassource vblo 5k

xlobuf loinp loinn vblo lop lon vdd vss fold_lobuf

* QUAD GATE LOAD
xquad1p 0 lop 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xquad2p 0 lop 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xquad3p 0 lop 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xquad4p 0 lop 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xwirep lop vss cparasitic c=10f
xquad1n 0 lon 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xquad2n 0 lon 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xquad3n 0 lon 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xquad4n 0 lon 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
xwiren lon vss cparasitic c=10f

* THRESHOLD REFERENCE
xthreshold threshold threshold 0 vss sg13_lv_nmos w=5u l=0.13u ng=2
ithreshold 0 threshold dc 3.8u

.control
* LO DRIVE
* The gate bias needs about 35 ns after the LO starts, because drvp rests low at the operating point
* and its average steps up once it switches. Eight periods are measured after that.
tran 1p 38.34n 0 2p
let start = 35n
let stop = 35n + 8/2.4g
meas tran supply_current avg i(vdd) from=start to=stop > /dev/null
meas tran supply_voltage avg v(vdd) from=start to=stop > /dev/null
let lobuf_mw = -supply_current*supply_voltage*1e3
meas tran gate_max max v(lop) from=start to=stop > /dev/null
meas tran gate_min min v(lop) from=start to=stop > /dev/null
let amp_v = (gate_max - gate_min)/2
meas tran on_start when v(lop)=v(threshold) rise=1 td=start > /dev/null
meas tran on_end when v(lop)=v(threshold) fall=1 td=on_start > /dev/null
meas tran next_start when v(lop)=v(threshold) rise=1 td=on_end > /dev/null
meas tran partner_start when v(lon)=v(threshold) rise=1 td=on_end > /dev/null
let window_pct = 100*(on_end - on_start)/(next_start - on_start)
let gap_ps = (partner_start - on_end)*1e12
meas tran cross_p when v(lop)=v(vblo) rise=1 td=start > /dev/null
meas tran cross_n when v(lon)=v(vblo) rise=1 td=cross_p > /dev/null
let skew_ps = (cross_n - cross_p - 0.5/2.4g)*1e12
print window_pct gap_ps skew_ps amp_v lobuf_mw
.endc
.end
