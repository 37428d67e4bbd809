* ---------------------------------------------------------------------------
* cells.spice  Single-ended core with hand-counted wiring capacitors
* ---------------------------------------------------------------------------
* Drain to source 12 + 3 = 15 fF. Gate bus to AC grounds 30 + 1.5 + 0.5
* + 0.25 + 0.25 (pins and supply) + 10 + 2 x 0.5 (vcas) + 2 (vb) = 45.5 fF.

.subckt lna_pair g1 s1 vcas d2 vss
Cgc g1 vcas 0.5f
Cx  x  vss  0.4f
.ends lna_pair

.subckt lna_bias vdd vcas vg vss
Rfeed vg vb  20k
Rrep  vb vss 5k
Cvb   vg vb  2f
.ends lna_bias

.subckt lna_core vdd vss vss_cas vss_out vss_byp iref rfi src drn rfo

xstack1 vg src vcas drn vss lna_pair
xstack2 vg src vcas drn vss lna_pair
xbias   vdd vcas vg vss lna_bias
Rtop    vdd  vcas 10k
Rbot    vcas vss  10k
Rblk    rfi  vg   1meg
Rout    drn  rfo  1k

* wiring counted
Cwds  drn  src     12f
Cwsd  src  drn     3f
Cwgs  vg   vss     30f
Cwgd  vdd  vg      1.5f
Cwgb  vg   vss_byp 0.5f
Cwgo  vg   vss_out 0.25f
Cwgc  vss_cas vg   0.25f
Cwgk  vcas vg      10f

* wiring to nets that are not AC grounds
Cwgr  vg   src     17f
Cwgi  vg   rfi     100f
Cwgn  vg   drn     5f
Cwgf  vg   iref    2f
Cwko  vcas vss     40f

.ends lna_core
