Lenkor differential off-state testbench
* ---------------------------------------------------------------------------
* off_diff.spice  Supply current with en low from power-up
* ---------------------------------------------------------------------------

.include amplifier_diff.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink off with the chip's own bias block, 10 Mohm left in
Rref iref vss 10meg

* enable, held low by the chip's logic
Ven  nen vss 0
Ren  nen en  1k

* quiet ports
Rsp    rfinp  0 50
Rsn    rfinn  0 50
Rlp    rfoutp 0 50
Rln    rfoutn 0 50
Cpinp  rfinp  0 100f
Cpinn  rfinn  0 100f
Cpoutp rfoutp 0 100f
Cpoutn rfoutn 0 100f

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
write off_diff.raw isup
.endc

.end
