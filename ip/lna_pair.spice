* ---------------------------------------------------------------------------
* lna_pair.spice  One input finger and one cascode finger
* ---------------------------------------------------------------------------
* The island x is the uncontacted diffusion shared by both fingers. Its area
* and outer edges are entered once, on XM1's drain; XM2's source carries only
* its own gate edge, which the kit's model (permod 1) takes back out.
* Contacted source and drain strips (0.28 um) are shared with the
* neighbouring pair, so each finger carries half of one.

.subckt lna_pair g1 s1 vcas d2 vss

* input finger, 2.5 um keeps the poly finger short for Rg
XM1 x g1 s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.525 as=0.35 pd=2.92 ps=2.78

* cascode finger, same width so the island is one strip
XM2 d2 vcas x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ ad=0.35 as=0 pd=2.78 ps=2.5

.ends lna_pair
