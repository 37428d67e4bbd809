Differential 6 dB pads with their shunt arms between the halves
* ---------------------------------------------------------------------------
* pads.sp  Matched 6 dB T pad in each half, shunt arms joined across
* ---------------------------------------------------------------------------
* Each half is a 6 dB T pad in 50 ohm (16.67 ohm arms), whose 66.67 ohm
* shunt arm is one 133.3 ohm resistor between the halves. At 290 K the
* differential noise figure is the loss, F = 4.

.temp 16.85

* balun and ports
Vs   emf    0      dc 0 ac 1
Ep   ep     0      emf 0 0.5
En   en     0      emf 0 -0.5
Rsp  ep     rfinp  50 noisy=0
Rsn  en     rfinn  50 noisy=0
Rlp  rfoutp 0      50 noisy=0
Rln  rfoutn 0      50 noisy=0

* pads
R1p  rfinp  midp   {50/3}
R1n  rfinn  midn   {50/3}
R3p  midp   rfoutp {50/3}
R3n  midn   rfoutn {50/3}
Rsh  midp   midn   {400/3}

.control
set num_threads=1
set filetype=ascii
noise v(rfoutp,rfoutn) Vs lin 1 2.44e9 2.44e9 1
setplot noise1
write pads.raw all
.endc
.end
