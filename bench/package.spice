* ---------------------------------------------------------------------------
* package.spice  Supply bond wire and ground-pin returns to the board
* ---------------------------------------------------------------------------
* Node 0 is the board. Each ground pin of the IP has a down-bond of its own,
* and the source coil returns to the board on its own (amplifier.spice).

.param ground_return=0.2n

* supply pin
Lbond vsup  vbond 1n
Rbond vbond vdd   0.2

* substrate, stack body and bias
Lvss     vss     nvss     {ground_return}
Rvss     nvss    0        0.05

* cascode gate decoupling
Lvss_cas vss_cas nvss_cas {ground_return}
Rvss_cas nvss_cas 0       0.05

* output match shunt capacitor
Lvss_out vss_out nvss_out {ground_return}
Rvss_out nvss_out 0       0.05

* supply bypass
Lvss_byp vss_byp nvss_byp {ground_return}
Rvss_byp nvss_byp 0       0.05
