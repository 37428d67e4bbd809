Lenkor power testbench
* ---------------------------------------------------------------------------
* power.spice  Supply power and bias after power-up, no tone
* ---------------------------------------------------------------------------

.include amplifier.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink, ramped once the supply is up
Iref iref vss pwl(0 0 10n 0 20n 20u)
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* quiet ports
Rs    rfin  0 50
Rl    rfout 0 50
Cpin  rfin  0 100f
Cpout rfout 0 100f

.save v(xcore.vg) v(xcore.vcas) v(vsup) i(Vdd) v(iref)
.save v(xcore.xstack.x1.x) v(xcore.xbias.xrep1.x) v(src) v(vss)

.control
set num_threads=1
set filetype=ascii
tran 100p 600n 0 1n
let vg          = v(xcore.vg)
let vcas        = v(xcore.vcas)
let isup        = -i(Vdd)
let vds_stack   = v(xcore.xstack.x1.x) - v(src)
let vds_replica = v(xcore.xbias.xrep1.x) - v(vss)
let viref       = v(iref) - v(vss)
write power.raw vg vcas vsup isup vds_stack vds_replica viref
.endc

.end
