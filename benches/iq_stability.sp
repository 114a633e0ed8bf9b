Loop stability of the I/Q pair's self-bias loops
.include cells/fold_core_iq.sp
.include cells/fold_iq.sp
xdut rfp rfn lo2p lo2n ifip ifin ifqp ifqn vdd 0 fold_iq
vdd vdd 0 {vdd}

* QUIET SOURCES
rrfp 0 rfp 25
rrfn 0 rfn 25
rlop 0 lo2p 25
rlon 0 lo2n 25
xcifip ifip 0 cap_cmim w=25.8u l=25.8u
xcifin ifin 0 cap_cmim w=25.8u l=25.8u
xcifqp ifqp 0 cap_cmim w=25.8u l=25.8u
xcifqn ifqn 0 cap_cmim w=25.8u l=25.8u

* PROBE CURRENTS
* Each loop is measured closed at its own bias, by a unit AC current into one node of the loop
* and then the other, as in the single mixer's stability bench.
igm1 0 xdut.xcore.inp dc 0 ac 0
igm2 0 xdut.xcore.xp dc 0 ac 0

.nodeset v(xdut.nbias)=0.37 v(xdut.xbias.pgate)={vdd-0.6} v(xdut.xbias.nsrc)=0.12

.control
set wr_singlescale
set wr_vecnames
op

alter @igm1[acmag] = 1
ac dec 40 1k 20g
let v1r = real(v(xdut.xcore.inp))
let v1i = imag(v(xdut.xcore.inp))
let v2r = real(v(xdut.xcore.xp))
let v2i = imag(v(xdut.xcore.xp))
wrdata gm_1.dat v1r v1i v2r v2i
alter @igm1[acmag] = 0

alter @igm2[acmag] = 1
ac dec 40 1k 20g
let v1r = real(v(xdut.xcore.inp))
let v1i = imag(v(xdut.xcore.inp))
let v2r = real(v(xdut.xcore.xp))
let v2i = imag(v(xdut.xcore.xp))
wrdata gm_2.dat v1r v1i v2r v2i
alter @igm2[acmag] = 0
.endc
.end
