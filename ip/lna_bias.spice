* ---------------------------------------------------------------------------
* lna_bias.spice  Reference mirror, stack replica and gate feed
* ---------------------------------------------------------------------------
* The replica is 8 pairs of the stack itself (1:16), with its cascode
* fingers on vcas, so its input fingers sit at the drain voltage of the
* stack's input fingers. The replica's gate is taken from M4's drain.

.subckt lna_bias vdd iref vcas vg vss

* mirror reference, L 1 um for output resistance and matching
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror output, 17 units of the reference: 340 uA into the replica
XMout vb iref vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=1 nf=17
+ ad=9.86 as=10.44 pd=73.0 ps=77.6

* replica of the stack, 8 pairs
xrep1 vb vss vcas vb vss lna_pair
xrep2 vb vss vcas vb vss lna_pair
xrep3 vb vss vcas vb vss lna_pair
xrep4 vb vss vcas vb vss lna_pair
xrep5 vb vss vcas vb vss lna_pair
xrep6 vb vss vcas vb vss lna_pair
xrep7 vb vss vcas vb vss lna_pair
xrep8 vb vss vcas vb vss lna_pair

* replica gate decoupling, 2 pF keeps mirror noise off the feed
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* gate feed, 15 kohm: its noise current stays small against the source
XRfeed vb vg vss sky130_fd_pr__res_high_po w=0.69 l=31

.ends lna_bias
