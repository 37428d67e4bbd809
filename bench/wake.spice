Lenkor wake-up testbench
* ---------------------------------------------------------------------------
* wake.spice  Gain of a -40 dBm tone from en rising, then en falling
* ---------------------------------------------------------------------------

.include amplifier.spice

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

* -40 dBm available, 6.325 mV peak EMF, faded out over the 10 ns before en falls
* The tone is gone when en falls, so the drain's ripple after the fall is
* the amplifier's own. The fade is smooth, so it puts no step on the
* one-cycle means of the stress figure.
Btone emf 0 v = 6.325m * sin(2 * pi * 2.44g * time)
+ * (time < {en_fall - fade} ? 1 : (time < {en_fall} ? 0.5 * (1 + cos(pi * (time - {en_fall - fade}) / {fade})) : 0))
Rs    emf   rfin 50
Rl    rfout 0    50
Cpin  rfin  0 100f
Cpout rfout 0 100f

.save v(en) v(vss) v(vsup) v(rfout) v(emf)
.save v(xcore.vg) v(xcore.vcas) v(src) v(drn) v(xcore.xstack.x1.x)

* A 30 ps step is coarse for the tone, but the wake-up time compares the gain
* with its own settled value, so the error of the step falls out of it.
.control
set num_threads=1
set filetype=ascii
tran 30p 675n 0 30p
let enable = v(en) - v(vss)
let ground = v(vss)
let vg     = v(xcore.vg)
let vcas   = v(xcore.vcas)
let island = v(xcore.xstack.x1.x)
let source = v(src)
let drain  = v(drn)
let out    = v(rfout)
write wake.raw enable ground vsup vg vcas island source drain out emf
.endc

.end
