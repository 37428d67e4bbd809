Lenkor tran testbench
* ---------------------------------------------------------------------------
* tran.spice  Gain of a -40 dBm tone from power-up
* ---------------------------------------------------------------------------

.include amplifier.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink, ramped once the supply is up
* A sink that starts with the supply would pull iref far below ground
* through the 10 Mohm before the mirror can conduct.
Iref iref vss pwl(0 0 10n 0 20n 20u)
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* -40 dBm available, 6.325 mV peak EMF, from 600 ns
Vs    emf   0 sin(0 6.325m 2.44g 600n)
Rs    emf   rfin 50
Rl    rfout 0    50
Cpin  rfin  0 100f
Cpout rfout 0 100f

.save v(xcore.vg) v(xcore.vcas) v(rfout) v(emf)

.control
set num_threads=1
set filetype=ascii
tran 10p 640n 0 10p
let vg   = v(xcore.vg)
let vcas = v(xcore.vcas)
let out  = v(rfout)
write tran.raw vg vcas out emf
.endc

.end
