Lenkor differential iip3 testbench
* ---------------------------------------------------------------------------
* iip3_diff.spice  Two-tone intermodulation of the differential amplifier
* ---------------------------------------------------------------------------

.include amplifier_diff.spice

* supply ramp, bond wire in package.spice
Vdd   vsup 0 pwl(0 0 10n {vdd})

* reference sink, ramped once the supply is up
Iref iref vss pwl(0 0 10n 0 20n 20u)
Rref iref vss 10meg

* enable, held high by the chip's logic
Ren  vdd en 1k

* tone pair levels, dBm available from 100 ohm in each tone, 150 ns each
* from 600 ns
* Both tones and their third-order products repeat every 100 ns, so each
* step is read over its last 100 ns, after 50 ns of settling.
.param f1=2.43g f2=2.45g step=150n edge=1p
.param p0=-40 p1=-35 p2=-30 p3=-25 p4=-20 p5=-15
.param t1={600n+step}   t2={600n+2*step} t3={600n+3*step} t4={600n+4*step}
.param t5={600n+5*step}

* peak differential EMF of one tone's available power in dBm
.func pdbm(p) {sqrt(8*100*1m*pwr(10, p/10))}

* Steps fall where both tones cross zero, every 50 ns from 600 ns, so the
* EMF stays continuous.
Vlevel level 0 pwl(0 0 600n 0 {600n+edge} {pdbm(p0)}
+ {t1} {pdbm(p0)} {t1+edge} {pdbm(p1)} {t2} {pdbm(p1)} {t2+edge} {pdbm(p2)}
+ {t3} {pdbm(p2)} {t3+edge} {pdbm(p3)} {t4} {pdbm(p3)} {t4+edge} {pdbm(p4)}
+ {t5} {pdbm(p4)} {t5+edge} {pdbm(p5)})
Bemf   emf    0 v = v(level) * (sin(2*pi*f1*(time - 600n)) + sin(2*pi*f2*(time - 600n)))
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

.save v(rfoutp) v(rfoutn) v(emf)

.control
set num_threads=1
set filetype=ascii
tran 10p 1500n 0 10p
let outp = v(rfoutp)
let outn = v(rfoutn)
write iip3_diff.raw outp outn emf
.endc

.end
