Lenkor output balance testbench
* ---------------------------------------------------------------------------
* balance.spice  Gain and phase between the two outputs in band
* ---------------------------------------------------------------------------
* Run over mismatch samples: a symmetric netlist gives exactly 0 dB and
* 180 degrees.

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
Rsp    emfp   rfinp  50
Rsn    emfn   rfinn  50
Rlp    rfoutp 0      50
Rln    rfoutn 0      50
Cpinp  rfinp  0 100f
Cpinn  rfinn  0 100f
Cpoutp rfoutp 0 100f
Cpoutn rfoutn 0 100f

.control
set num_threads=1
set filetype=ascii
ac lin 9 2.40e9 2.48e9
let outp = v(rfoutp)
let outn = v(rfoutn)
write balance.raw outp outn
.endc

.end
