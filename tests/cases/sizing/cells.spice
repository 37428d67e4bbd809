* The cells of bench sizing
* lna_pair
.subckt lna_pair g1 s1 vcas d2 vss
XM1 x g1 s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.525 as=0.35 pd=2.92 ps=2.78
XM2 d2 vcas x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0 pd=2.78 ps=2.5
.ends lna_pair
* lna_cas_bias
.subckt lna_cas_bias vdd vcas vss vss_cas en
.ends lna_cas_bias
