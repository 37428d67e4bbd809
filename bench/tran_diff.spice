Lenkor differential tran testbench
* ---------------------------------------------------------------------------
* tran_diff.spice  Gain of a -40 dBm differential tone from power-up
* ---------------------------------------------------------------------------

.include amplifier_diff.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink, ramped once the supply is up
Iref iref vss pwl(0 0 10n 0 20n 20u)
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* -40 dBm available from 100 ohm, 8.944 mV peak differential EMF, from 600 ns
Vs     emf    0 sin(0 8.944m 2.44g 600n)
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

.save v(xcore.vgp) v(xcore.vgn) v(xcore.vcas) v(rfoutp) v(rfoutn) v(emf)

.control
set num_threads=1
set filetype=ascii
tran 10p 640n 0 10p
let vgp  = v(xcore.vgp)
let vgn  = v(xcore.vgn)
let vcas = v(xcore.vcas)
let outp = v(rfoutp)
let outn = v(rfoutn)
write tran_diff.raw vgp vgn vcas outp outn emf
.endc

.end
