Thermal noise of the rppd loads against 4kTR
xnoisy ifp ifn 0 fold_load
xohmic 1v 1v 0 fold_load
vone 1v 0 dc 1
vprobe in 0 dc 0 ac 1
cprobe in ifp 1f

* Run at tt only: the expected density takes 27 C.
.control
op
let ohms = 2 / -i(vone)
noise v(ifp) vprobe dec 1 1meg 1meg
setplot noise1
let density = onoise_spectrum
let ratio = density^2 / (4 * 1.380649e-23 * 300.15 * op1.ohms)
echo "rl_ohms = $&op1.ohms"
echo "rl_noise_ratio = $&ratio"
.endc
.end
