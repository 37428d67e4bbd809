Lenkor p1db testbench
* ---------------------------------------------------------------------------
* p1db.spice  Input compression point, tone stepped in level
* ---------------------------------------------------------------------------

.include amplifier.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink, ramped once the supply is up
Iref iref vss pwl(0 0 10n 0 20n 20u)
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* tone levels, dBm available, 100 cycles each from 600 ns
.param f0=2.44g step={100/f0} edge=1p
.param p0=-40 p1=-28 p2=-24 p3=-21 p4=-18 p5=-15 p6=-12 p7=-10 p8=-8 p9=-6 p10=-4
.param t1={600n+step}   t2={600n+2*step} t3={600n+3*step} t4={600n+4*step}
.param t5={600n+5*step} t6={600n+6*step} t7={600n+7*step} t8={600n+8*step}
.param t9={600n+9*step} t10={600n+10*step}

* peak EMF of an available power in dBm
.func pdbm(p) {sqrt(8*50*1m*pwr(10, p/10))}

* Steps fall on zero crossings of the tone, so the EMF stays continuous.
Vlevel level 0 pwl(0 0 600n 0 {600n+edge} {pdbm(p0)}
+ {t1} {pdbm(p0)} {t1+edge} {pdbm(p1)} {t2} {pdbm(p1)} {t2+edge} {pdbm(p2)}
+ {t3} {pdbm(p2)} {t3+edge} {pdbm(p3)} {t4} {pdbm(p3)} {t4+edge} {pdbm(p4)}
+ {t5} {pdbm(p4)} {t5+edge} {pdbm(p5)} {t6} {pdbm(p5)} {t6+edge} {pdbm(p6)}
+ {t7} {pdbm(p6)} {t7+edge} {pdbm(p7)} {t8} {pdbm(p7)} {t8+edge} {pdbm(p8)}
+ {t9} {pdbm(p8)} {t9+edge} {pdbm(p9)} {t10} {pdbm(p9)} {t10+edge} {pdbm(p10)})
Bemf  emf   0 v = v(level) * sin(2*pi*f0*(time - 600n))
Rs    emf   rfin 50
Rl    rfout 0    50
Cpin  rfin  0 100f
Cpout rfout 0 100f

.save v(rfout) v(emf)

.control
set num_threads=1
set filetype=ascii
tran 10p 1051n 0 10p
let out = v(rfout)
write p1db.raw out emf
.endc

.end
