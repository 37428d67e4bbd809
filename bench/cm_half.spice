* ---------------------------------------------------------------------------
* cm_half.spice  Common-mode half circuit of the differential amplifier
* ---------------------------------------------------------------------------
* One half of lna_diff cut at its plane of symmetry. The half's own parts
* stay as they are. Every part that both halves share carries both halves'
* currents in the common mode, so it takes twice its L and R and half its
* C here: the package (package_share=2), the bias and divider at half size
* with a 10 uA reference, the bypass, the stabiliser and the shared wire
* loads.

.param package_share=2
.include package.spice
.include ../ip/coil.spice
.include ../ip/lna_diff_coils.spice
.include ../ip/lna_half_stack.spice
.include ../ip/lna_pair.spice

* ---------------------------------------------------------------------------
* One half
* ---------------------------------------------------------------------------

xhalf  vg src vcas drn vss lna_half_stack
XRfeed vb vg vss sky130_fd_pr__res_high_po w=0.69 l=31
XCblk1 vg in sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCblk2 vg in sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCser  drn rfout sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
XCsh   rfout vss_out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRsn   drn sn vss sky130_fd_pr__res_high_po w=1.41 l=1
XCsn   sn vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* wire loads of the half
Cwvgc vg   vcas 51f
Cwvgs vg   vss  34f
Cwvgr vg   src  13f
Cwvgd vg   drn  4f
Cwdrs drn  src  25f
Cwdrc drn  vcas 16f
Cwdrv drn  vss  11f
Cwsrc src  vcas 19f
Cwsrv src  vss  12f
Cwin  in   vss  38f
Cwout rfout vss 18f

* coils
xlg rfin ng coil l={lg_half}
Rg  ng in {rg_half}
xls src vss_src coil l={ls_half}
xld ctap drn coil l={ld_half}

* ---------------------------------------------------------------------------
* Shared parts, L and R doubled, C halved
* ---------------------------------------------------------------------------

xbias vdd iref vcas vb vss cm_bias
xcas  vdd vcas vss vss_cas cm_cas_bias

* stabiliser, one 120 ohm unit and half of 1.2 pF
XRcm vdd ctap vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XCcm ctap vdd sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25

* bypass, 10 pF, and its damping, 7 units (14.6 ohm)
XCbyp1 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp2 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp3 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp4 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp5 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp6 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=15
XRdamp1 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp2 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp3 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp4 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp5 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp6 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp7 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* shared wire loads, halved
Cwcas vcas vss 20f
Cwvb  vb   vss 58f
Cwbyp nbyp vss 89.5f
Cwvdd vdd  vss 82.5f

* half of lna_diff_bias: 2 and 21 mirror fingers, 4 replica pairs, 1 pF
.subckt cm_bias vdd iref vcas vb vss
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMout vb iref vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=1 nf=21
+ ad=15.95 as=15.95 pd=116.38 ps=116.38
xrep1 vb vss vcas vb vss lna_pair
xrep2 vb vss vcas vb vss lna_pair
xrep3 vb vss vcas vb vss lna_pair
xrep4 vb vss vcas vb vss lna_pair
XCvb  vb vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends cm_bias

* lna_cas_bias with each divider unit doubled, Cdec halved, damping doubled
.subckt cm_cas_bias vdd vcas vss vss_cas
XRtop1 vdd   n1    vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRtop2 n1    vcas  vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid1 vcas  n2    vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid2 n2    nlow1 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid3 nlow1 n3    vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid4 n3    nlow2 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRbot1 nlow2 n4    vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRbot2 n4    vss   vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XCdec1 ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCdec2 ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=13.75
XRdec  vcas ndec vss sky130_fd_pr__res_high_po w=5.73 l=0.51
.ends cm_cas_bias
