* ---------------------------------------------------------------------------
* package.spice  Supply bond wire and ground-pin returns to the board
* ---------------------------------------------------------------------------
* Node 0 is the board. Each ground pin of the IP has a down-bond of its own.
* The single-ended source coil returns to the board on its own
* (amplifier.spice); the differential source coils meet at vss_src, which
* takes a down-bond like every other ground pin. Each pin's return can be
* set apart (--at return_vss=0.5n); ground_return sets them all.

.param ground_return=0.2n
.param return_vss={ground_return} return_cas={ground_return} return_out={ground_return}
.param return_byp={ground_return} return_src={ground_return}

* supply pin
Lbond vsup  vbond 1n
Rbond vbond vdd   0.2

* substrate, stack body and bias
Lvss     vss     nvss     {return_vss}
Rvss     nvss    0        0.05

* cascode gate decoupling
Lvss_cas vss_cas nvss_cas {return_cas}
Rvss_cas nvss_cas 0       0.05

* output match shunt capacitor
Lvss_out vss_out nvss_out {return_out}
Rvss_out nvss_out 0       0.05

* supply bypass
Lvss_byp vss_byp nvss_byp {return_byp}
Rvss_byp nvss_byp 0       0.05

* differential source coils' centre
Lvss_src vss_src nvss_src {return_src}
Rvss_src nvss_src 0       0.05
