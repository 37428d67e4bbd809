Lenkor noise testbench
* ---------------------------------------------------------------------------
* noise.spice  Noise figure and cascode noise share in band
* ---------------------------------------------------------------------------
* Both port resistors are noiseless, so the figure counts the source at
* 290 K whatever the corner's temperature (F = 1 + inoise^2 / 4kT0R).

.include amplifier.spice

* supply, bond wire in package.spice
Vdd   vsup 0 {vdd}

* reference sink
Iref iref vss 20u
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* ports and pads
Vs    emf   0 dc 0 ac 1
Rs    emf   rfin 50 noisy=0
Rl    rfout 0    50 noisy=0
Cpin  rfin  0 100f
Cpout rfout 0 100f

.control
set num_threads=1
set filetype=ascii
noise v(rfout) Vs lin 9 2.40e9 2.48e9 1
setplot noise1
write noise.raw all
.endc

.end
