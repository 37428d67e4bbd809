Lenkor off-state testbench
* ---------------------------------------------------------------------------
* off.spice  Supply current with en low from power-up
* ---------------------------------------------------------------------------

.include amplifier.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink off with the chip's own bias block, 10 Mohm left in
Rref iref vss 10meg

* enable, held low by the chip's logic
Ven  nen vss 0
Ren  nen en  1k

* quiet ports
Rs    rfin  0 50
Rl    rfout 0 50
Cpin  rfin  0 100f
Cpout rfout 0 100f

.save i(Vdd)

* Gear integration, because at this step the trapezoidal rule leaves the
* bond wire's current ringing from point to point.
.options method=gear

* The run lasts 20 us because a node held only by the 10 Mohm, such as iref
* without its pull-up, drifts for some microseconds after power-up.

.control
set num_threads=1
set filetype=ascii
tran 1n 20u 0 10n
let isup = -i(Vdd)
write off.raw isup
.endc

.end
