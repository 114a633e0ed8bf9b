.subckt fold_tank yp yn ct
.param f0=2.44g q=7.5 k=0.5
.param lside=12.65n        ; resonates with the 329 fF of each extracted source node at f0
.param cox=20f csub=10f rsub=5k

* The oxide capacitance lifts the apparent inductance near f0 and costs Q, so the series
* branch is set 0.7% better than q to read q at f0 (7.50 at 12.65 nH).
.param qfit=1.007
.param w0={2*3.14159265*f0}
.param rpsub={(1+csub/cox)*(1+csub/cox)*rsub}
.param qseries={1/(1/(q*qfit)-w0*lside/rpsub)}

* SERIES BRANCH
* Each half is lside/(1+k), so one side sees lside in the differential mode. ln is written
* from the tap outward so that k aids for antiphase currents.
.param lhalf={lside/(1+k)}
.param rhalf={w0*lside/qseries}
lp yp mp {lhalf}
rp mp ct {rhalf}
ln mn yn {lhalf}
rn ct mn {rhalf}
kpn lp ln {k}

* OXIDE AND SUBSTRATE
coxp yp sp {cox}
csubp sp ct {csub}
rsubp sp ct {rsub}
coxn yn sn {cox}
csubn sn ct {csub}
rsubn sn ct {rsub}
.ends fold_tank
