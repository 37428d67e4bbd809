Lenkor power testbench
* ---------------------------------------------------------------------------
* power.spice  Supply power after power-up, no tone
* ---------------------------------------------------------------------------

.include ../ip/lna.spice

* supply ramp through the bond wire
Vdd   vsup 0 pwl(0 0 10n {vdd})
Lbond vsup vbond 1n
Rbond vbond vdd 0.2

* reference sink, ramped once the supply is up
Iref iref 0 pwl(0 0 10n 0 20n 20u)
Rref iref 0 10meg

* quiet ports
Rs    rfin  0 50
Rl    rfout 0 50
Cpin  rfin  0 100f
Cpout rfout 0 100f

xdut vdd 0 iref rfin rfout lna

.save v(xdut.xcore.vg) v(xdut.xcore.vcas) v(vsup) i(Vdd)
.save v(xdut.xcore.xstack.x1.x) v(xdut.xcore.xbias.xrep1.x) v(xdut.src)

.control
set filetype=ascii
tran 100p 600n 0 1n
let vg   = v(xdut.xcore.vg)
let vcas = v(xdut.xcore.vcas)
let isup = -i(Vdd)
write power.raw vg vcas vsup isup

* drain-source voltage of M1 and of the replica's M3
let vds_m1 = v(xdut.xcore.xstack.x1.x) - v(xdut.src)
meas tran vds_stack_v   find vds_m1 at=600n
meas tran vds_replica_v find v(xdut.xcore.xbias.xrep1.x) at=600n
.endc

.end
