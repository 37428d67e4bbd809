Lenkor differential wake-up testbench
* ---------------------------------------------------------------------------
* wake_diff.spice  Gain of a -40 dBm differential tone from en rising, then en falling
* ---------------------------------------------------------------------------

.include amplifier_diff.spice

* en stays high for 600 ns, which the bias needs at the slow corners to hold
* within the measure's 1 mV drift before the last gain window.
.param en_rise=20n en_fall=620n fade=10n

* supply up from the start, bond wire in package.spice
* The operating point at t = 0 is then the settled off state, which a
* supply ramp would reach only after some 200 ns of the divider charging
* Cdec.
Vdd   vsup 0 {vdd}

* enable and reference sink, switched together with 1 ns edges
Ven  nen vss pwl(0 0 {en_rise} 0 {en_rise + 1n} {vdd} {en_fall} {vdd} {en_fall + 1n} 0)
Ren  nen en  1k
Iref iref vss pwl(0 0 {en_rise} 0 {en_rise + 1n} 20u {en_fall} 20u {en_fall + 1n} 0)
Rref iref vss 10meg

* -40 dBm available from 100 ohm, 8.944 mV peak differential EMF, faded out
* over the 10 ns before en falls, as in the single-ended bench
Btone  emf    0 v = 8.944m * sin(2 * pi * 2.44g * time)
+ * (time < {en_fall - fade} ? 1 : (time < {en_fall} ? 0.5 * (1 + cos(pi * (time - {en_fall - fade}) / {fade})) : 0))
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

.save v(en) v(vss) v(vsup) v(rfoutp) v(rfoutn) v(emf)
.save v(xcore.vgp) v(xcore.vgn) v(xcore.vcas) v(srcp) v(srcn) v(drnp) v(drnn)
.save v(xcore.xhalfp.x1.x) v(xcore.xhalfn.x1.x)

* A 30 ps step is coarse for the tone, but the wake-up time compares the gain
* with its own settled value, so the error of the step falls out of it.
.control
set num_threads=1
set filetype=ascii
tran 30p 675n 0 30p
let enable   = v(en) - v(vss)
let ground   = v(vss)
let vgp      = v(xcore.vgp)
let vgn      = v(xcore.vgn)
let vcas     = v(xcore.vcas)
let island_p = v(xcore.xhalfp.x1.x)
let island_n = v(xcore.xhalfn.x1.x)
let source_p = v(srcp)
let source_n = v(srcn)
let drain_p  = v(drnp)
let drain_n  = v(drnn)
let outp     = v(rfoutp)
let outn     = v(rfoutn)
write wake_diff.raw enable ground vsup vgp vgn vcas island_p island_n source_p source_n drain_p drain_n outp outn emf
.endc

.end
