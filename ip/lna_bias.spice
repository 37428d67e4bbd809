* ---------------------------------------------------------------------------
* lna_bias.spice  Reference mirror, stack replica and gate feed
* ---------------------------------------------------------------------------
* The replica is 8 pairs of the stack itself (1:16), with its cascode
* fingers on vcas, so its input fingers sit at the drain voltage of the
* stack's input fingers. The replica's gate is taken from M4's drain.

.subckt lna_bias vdd iref vcas vg vss en enb

* mirror reference, 4 fingers of 5/1: L 1 um for output resistance, and
* a low current density so that iref keeps 0.3 V at 1.62 V and -40 C
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* mirror output, 17 times the reference: 340 uA into the replica
XMout vb iref vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=1 nf=68
+ ad=49.3 as=50.75 pd=359.7 ps=370.3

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
XCvb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCvb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* gate feed, 15 kohm: its noise current stays small against the source
XRfeed vb vg vss sky130_fd_pr__res_high_po w=0.69 l=31

* power-down switches, on when en is low
* The pull-up takes the mirror's gate to vdd, so nothing is copied from a
* sink or leakage left at iref. 2 um drops under 50 mV with 20 uA through it.
XMpu iref en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* The pull-down holds vb, and vg through the feed, at vss once the mirror
* is off. It only discharges Cvb, so it is the smallest device.
XMpd vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_bias
