* ---------------------------------------------------------------------------
* cells.spice  Small flat core written as Magic extracts it
* ---------------------------------------------------------------------------
* Four stack pairs and two replica pairs. Each island's area and perimeter
* are split between its two devices, and the diffusions are written both
* ways round.

.subckt lna_core vdd vss iref rfi src drn rfo
X1 xstack_x1_x vg src vss sky130_fd_pr__nfet_01v8 ad=0.2625 pd=2.71 as=0.36 ps=3.1 w=2.5 l=0.15
X2 drn vcas xstack_x1_x vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.71 w=2.5 l=0.15
X3 a_610_44# vg src vss sky130_fd_pr__nfet_01v8 ad=0.2625 pd=2.71 as=0.36 ps=3.1 w=2.5 l=0.15
X4 a_610_44# vcas drn vss sky130_fd_pr__nfet_01v8 ad=0.2625 pd=2.71 as=0.36 ps=3.1 w=2.5 l=0.15
X5 src vg a_1220_44# vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.71 w=2.5 l=0.15
X6 drn vcas a_1220_44# vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.71 w=2.5 l=0.15
X7 a_1830_44# vg src vss sky130_fd_pr__nfet_01v8 ad=0.2625 pd=2.71 as=0.36 ps=3.1 w=2.5 l=0.15
X8 drn vcas a_1830_44# vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.71 w=2.5 l=0.15
X9 a_2440_44# xbias_vb vss vss sky130_fd_pr__nfet_01v8 ad=0.2625 pd=2.71 as=0.36 ps=3.1 w=2.5 l=0.15
X10 xbias_vb vcas a_2440_44# vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.71 w=2.5 l=0.15
X11 a_3050_44# xbias_vb vss vss sky130_fd_pr__nfet_01v8 ad=0.2625 pd=2.71 as=0.36 ps=3.1 w=2.5 l=0.15
X12 xbias_vb vcas a_3050_44# vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.71 w=2.5 l=0.15
X13 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.36 ps=3.1 w=2.5 l=0.15
X14 iref iref vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=21.16 as=4.35 ps=31.74 w=20 l=1
X15 xbias_vb iref vdd vdd sky130_fd_pr__pfet_01v8 ad=49.3 pd=359.7 as=50.75 ps=370.3 w=340 l=1
X16 xbias_vb vg vss sky130_fd_pr__res_high_po_0p69 l=31
X17 vg rfi sky130_fd_pr__cap_mim_m3_1 l=27.5 w=27.5
X18 vcas vss sky130_fd_pr__cap_mim_m3_1 l=27.5 w=27.5
C1 xstack_x1_x vss 0.05f
C2 a_610_44# vg 0.02f
C3 vg vss 3.1f
C4 drn vss 12.4f
.ends
