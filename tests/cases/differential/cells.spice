* ---------------------------------------------------------------------------
* cells.spice  Differential core cut down to two pairs a half
* ---------------------------------------------------------------------------

.subckt lna_pair g1 s1 vcas d2 vss
XM1 x g1 s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.525 as=0.35 pd=2.92 ps=2.78
XM2 d2 vcas x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.35 as=0 pd=2.78 ps=2.5
.ends lna_pair

.subckt lna_half_stack g1 s1 vcas d2 vss
x1 g1 s1 vcas d2 vss lna_pair
x2 g1 s1 vcas d2 vss lna_pair
.ends lna_half_stack

.subckt lna_diff_core vdd vss inp inn srcp srcn drnp drnn outp outn

* stacks
xhalfp vgp srcp vcas drnp vss lna_half_stack
xhalfn vgn srcn vcas drnn vss lna_half_stack

* cascode gate bias
R1    vdd  vcas 12k
R2    vcas vss  24k
Cvcas vcas vss  10p

* input bias
Rb   vdd vb  30k
XMb  vb  vb  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
Rgp  vb  vgp 5k
Rgn  vb  vgn 5k
Cinp inp vgp 5p
Cinn inn vgn 5p

* bias replica, gate on vcas and drain off the stack
XM3  xr   vb   vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XM4  drep vcas xr  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
Rrep vdd  drep 20k

* loads
Rdp  vdd  drnp 150
Ldp  vdd  drnp 3n
Cop  drnp outp 2p
Rdn  vdd  drnn 150
Ldn  vdd  drnn 3n
Con  drnn outn 2p

.ends lna_diff_core
