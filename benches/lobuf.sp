LO buffer testbench

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* LO SOURCE
vsourcep sourcep 0 dc 0 sin(0 0.316 2.4g)
vsourcen sourcen 0 dc 0 sin(0 -0.316 2.4g)
rsourcep sourcep loinp 25
rsourcen sourcen loinn 25

* BUFFER AND GATE BIAS
xlobuf loinp loinn vblo lop lon vdd vss fold_lobuf
xbias vblo nbias vdd vss fold_bias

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
* Run 300 ns and measure the last twelve periods. drvp rests low at the operating point, so the
* output caps lift vblo by 60 to 80 mV when the LO starts, and the bias block's 1 pF filter takes
* it back with a 30 to 46 ns time constant.
set wr_singlescale
set wr_vecnames
tran 1p 300n 0 2p
let supply = -i(vdd) * v(vdd)
meas tran watts avg supply from=295n to=300n
meas tran vblo_v avg v(vblo) from=295n to=300n
let lobuf_mw = watts * 1000
echo "lobuf_mw = $&lobuf_mw"
let lop = v(lop)
let lon = v(lon)
let vth = v(threshold)
wrdata gates.dat lop lon vth
.endc
.end
