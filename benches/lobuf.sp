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
* and its average steps up once it switches. Twelve periods are measured after that.
set wr_singlescale
set wr_vecnames
tran 1p 40n 0 2p
let supply = -i(vdd) * v(vdd)
meas tran watts avg supply from=35n to=40n
let lobuf_mw = watts * 1000
echo "lobuf_mw = $&lobuf_mw"
let lop = v(lop)
let lon = v(lon)
let vth = v(threshold)
wrdata gates.dat lop lon vth
.endc
.end
