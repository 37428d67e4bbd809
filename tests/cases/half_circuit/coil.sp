Differential Lg at Q 12 before a noiseless load
* ---------------------------------------------------------------------------
* coil.sp  One 10.8 nH coil a half before a noiseless 100 ohm load
* ---------------------------------------------------------------------------
* The coils' loss is in series with the 100 ohm source, so at 290 K the
* differential noise figure is F = 1 + 2 R / 100 whatever the load.

.temp 16.85

.subckt coil a b l=1n
Lcoil a mid {l}
Rloss mid b {2*3.14159265*2.44e9*l/12}
.ends coil

* balun and ports
Vs   emf    0      dc 0 ac 1
Ep   ep     0      emf 0 0.5
En   en     0      emf 0 -0.5
Rsp  ep     rfinp  50 noisy=0
Rsn  en     rfinn  50 noisy=0
Rl   rfoutp rfoutn 100 noisy=0

* coils
xlgp rfinp  rfoutp coil l=10.8n
xlgn rfinn  rfoutn coil l=10.8n

.control
set num_threads=1
set filetype=ascii
noise v(rfoutp,rfoutn) Vs lin 1 2.44e9 2.44e9 1
setplot noise1
write coil.raw all
.endc
.end
