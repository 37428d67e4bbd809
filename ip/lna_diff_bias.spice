* ---------------------------------------------------------------------------
* lna_diff_bias.spice  Reference mirror and stack replica, differential
* ---------------------------------------------------------------------------
* The replica is 8 pairs of the stack, with its cascode fingers on vcas, so
* its input fingers sit at the drain voltage of the stacks' input fingers.
* Each half takes its own gate feed from vb in the core.

.subckt lna_diff_bias vdd iref vcas vb vss en enb

* mirror reference, 4 fingers of 5/1 as in the single-ended bias, so iref
* keeps its compliance
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* mirror output, 10.5 times the reference: 210 uA into 8 pairs, the
* current density of a 96-pair half at 2.52 mA
XMout vb iref vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=1 nf=42
+ ad=30.45 as=31.9 pd=222.18 ps=232.76

* replica of one half, 8 pairs
xrep1 vb vss vcas vb vss lna_pair
xrep2 vb vss vcas vb vss lna_pair
xrep3 vb vss vcas vb vss lna_pair
xrep4 vb vss vcas vb vss lna_pair
xrep5 vb vss vcas vb vss lna_pair
xrep6 vb vss vcas vb vss lna_pair
xrep7 vb vss vcas vb vss lna_pair
xrep8 vb vss vcas vb vss lna_pair

* replica gate decoupling, 2 pF keeps mirror noise off both feeds
XCvb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCvb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* power-down switches, on when en is low, as in the single-ended bias
XMpu iref en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_diff_bias
