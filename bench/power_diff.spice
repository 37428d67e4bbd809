Lenkor differential power testbench
* ---------------------------------------------------------------------------
* power_diff.spice  Supply power and bias after power-up, no tone
* ---------------------------------------------------------------------------

.include amplifier_diff.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink, ramped once the supply is up
Iref iref vss pwl(0 0 10n 0 20n 20u)
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* quiet ports
Rsp    rfinp  0 50
Rsn    rfinn  0 50
Rlp    rfoutp 0 50
Rln    rfoutn 0 50
Cpinp  rfinp  0 100f
Cpinn  rfinn  0 100f
Cpoutp rfoutp 0 100f
Cpoutn rfoutn 0 100f

.save v(xcore.vgp) v(xcore.vgn) v(xcore.vcas) v(vsup) i(Vdd) v(iref) v(vss)
.save v(xcore.xhalfp.x1.x) v(xcore.xhalfn.x1.x) v(xcore.xbias.xrep1.x) v(srcp) v(srcn)

.control
set num_threads=1
set filetype=ascii
tran 100p 600n 0 1n
let vgp         = v(xcore.vgp)
let vgn         = v(xcore.vgn)
let vcas        = v(xcore.vcas)
let isup        = -i(Vdd)
let vds_stack_p = v(xcore.xhalfp.x1.x) - v(srcp)
let vds_stack_n = v(xcore.xhalfn.x1.x) - v(srcn)
let vds_replica = v(xcore.xbias.xrep1.x) - v(vss)
let viref       = v(iref) - v(vss)
write power_diff.raw vgp vgn vcas vsup isup vds_stack_p vds_stack_n vds_replica viref
.endc

.end
