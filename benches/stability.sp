Loop stability of the self-bias loops and the reference
.include cells/fold_core.sp
.include cells/fold_mixer.sp
xdut rfp rfn loinp loinn ifp ifn vdd 0 fold_mixer
vdd vdd 0 {vdd}

* QUIET SOURCES
rrfp 0 rfp 25
rrfn 0 rfn 25
rlop 0 loinp 25
rlon 0 loinn 25
xcifp ifp 0 cap_cmim w=25.8u l=25.8u
xcifn ifn 0 cap_cmim w=25.8u l=25.8u

* PROBE CURRENTS
* Each loop is measured closed, at its own bias: a unit AC current goes into one node of the
* loop and then the other, and measure/loop.py turns the four voltages into the return ratio.
igm1 0 xdut.xcore.inp dc 0 ac 0
igm2 0 xdut.xcore.xp dc 0 ac 0
ilobuf1 0 xdut.xlobuf.inp dc 0 ac 0
ilobuf2 0 xdut.xlobuf.midp dc 0 ac 0
iref1 0 xdut.nbias dc 0 ac 0
iref2 0 xdut.xbias.pgate dc 0 ac 0

* The reference can also rest at zero current, so its live state is seeded, and its
* loop is written out only when Iref is in the live range (3 to 25 uA).
.nodeset v(xdut.nbias)=0.37 v(xdut.xbias.pgate)={vdd-0.6} v(xdut.xbias.nsrc)=0.12

.control
set wr_singlescale
set wr_vecnames
save all @n.xdut.xbias.xnbig.nsg13_lv_nmos[ids]
op
let iref = @n.xdut.xbias.xnbig.nsg13_lv_nmos[ids]
set iref = $&iref
let iref_ua = iref * 1e6
echo "ref_iref_ua = $&iref_ua"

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

alter @ilobuf1[acmag] = 1
ac dec 40 1k 20g
let v1r = real(v(xdut.xlobuf.inp))
let v1i = imag(v(xdut.xlobuf.inp))
let v2r = real(v(xdut.xlobuf.midp))
let v2i = imag(v(xdut.xlobuf.midp))
wrdata lobuf_1.dat v1r v1i v2r v2i
alter @ilobuf1[acmag] = 0

alter @ilobuf2[acmag] = 1
ac dec 40 1k 20g
let v1r = real(v(xdut.xlobuf.inp))
let v1i = imag(v(xdut.xlobuf.inp))
let v2r = real(v(xdut.xlobuf.midp))
let v2i = imag(v(xdut.xlobuf.midp))
wrdata lobuf_2.dat v1r v1i v2r v2i
alter @ilobuf2[acmag] = 0

if $iref gt 3e-6
  if $iref lt 25e-6
    alter @iref1[acmag] = 1
    ac dec 40 1k 20g
    let v1r = real(v(xdut.nbias))
    let v1i = imag(v(xdut.nbias))
    let v2r = real(v(xdut.xbias.pgate))
    let v2i = imag(v(xdut.xbias.pgate))
    wrdata ref_1.dat v1r v1i v2r v2i
    alter @iref1[acmag] = 0

    alter @iref2[acmag] = 1
    ac dec 40 1k 20g
    let v1r = real(v(xdut.nbias))
    let v1i = imag(v(xdut.nbias))
    let v2r = real(v(xdut.xbias.pgate))
    let v2i = imag(v(xdut.xbias.pgate))
    wrdata ref_2.dat v1r v1i v2r v2i
    alter @iref2[acmag] = 0
  end
end
.endc
.end
