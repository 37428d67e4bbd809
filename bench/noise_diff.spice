Lenkor differential noise testbench
* ---------------------------------------------------------------------------
* noise_diff.spice  Differential noise figure and cascode share in band
* ---------------------------------------------------------------------------
* The balun splits the EMF into two halves of opposite sign, each through a
* noiseless 50 ohm, so the source is 100 ohm differential at 290 K
* (F = 1 + inoise^2 / 4kT0 100 ohm), the image of a 50 ohm source through
* a lossless balun.

.include amplifier_diff.spice

* supply, bond wire in package.spice
Vdd   vsup 0 {vdd}

* reference sink
Iref iref vss 20u
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* balun, ports and pads
Vs     emf    0 dc 0 ac 1
Ep     emfp   0 emf 0 0.5
En     emfn   0 emf 0 -0.5
Rsp    emfp   rfinp  50 noisy=0
Rsn    emfn   rfinn  50 noisy=0
Rlp    rfoutp 0      50 noisy=0
Rln    rfoutn 0      50 noisy=0
Cpinp  rfinp  0 100f
Cpinn  rfinn  0 100f
Cpoutp rfoutp 0 100f
Cpoutn rfoutn 0 100f

.control
set num_threads=1
set filetype=ascii
noise v(rfoutp,rfoutn) Vs lin 9 2.40e9 2.48e9 1
setplot noise1
write noise_diff.raw all
.endc

.end
