* ---------------------------------------------------------------------------
* lna_enable.spice  Enable inverter for the power-down switches
* ---------------------------------------------------------------------------
* Its one load is the gate of the vb pull-down, so both devices are small.

.subckt lna_enable vdd en enb vss

XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_enable
