* ---------------------------------------------------------------------------
* cells.spice  Symmetric differential core with wiring capacitors
* ---------------------------------------------------------------------------

.subckt lna_pair g1 s1 vcas d2 vss
XM1 x g1 s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.525 as=0.35 pd=2.92 ps=2.78
XM2 d2 vcas x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.35 as=0 pd=2.78 ps=2.5
* island to the bulk, named by its path in each half
Cx  x  vss 0.4f
.ends lna_pair

.subckt lna_half_stack g1 s1 vcas d2 vss
x1 g1 s1 vcas d2 vss lna_pair
x2 g1 s1 vcas d2 vss lna_pair
.ends lna_half_stack

.subckt lna_diff_core vdd vss inp inn srcp srcn drnp drnn outp outn

* stacks
xhalfp vgp srcp vcas drnp vss lna_half_stack
xhalfn vgn srcn vcas drnn vss lna_half_stack

* bias and input
R1   vdd  vcas 12k
R2   vcas vss  24k
Rgp  vcas vgp  5k
Rgn  vcas vgn  5k
XCinp vgp inp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCinn vgn inn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* loads
Ldp  vdd  drnp 3n
Ldn  vdd  drnn 3n
Cop  drnp outp 2p
Con  drnn outn 2p

* wiring, one line a pair of nets in each half
Cwvgcp vgp  vcas 51f
Cwvgsp vgp  vss  34f
Cwdrsp drnp srcp 25f
Cwdrcp drnp vcas 16f
Cwinp  inp  vss  38f
Cwvgcn vgn  vcas 51f
Cwvgsn vgn  vss  34f
Cwdrsn drnn srcn 25f
Cwdrcn drnn vcas 16f
Cwinn  inn  vss  38f

* shared nets
Cwcas  vcas vss  20f

.ends lna_diff_core
