* ---------------------------------------------------------------------------
* lna_diff_core.spice  Differential core: two half stacks, bias, match
* ---------------------------------------------------------------------------
* Halves p and n are mirror images. Every node they share (vdd, ctap, vcas,
* vb and the ground pins) is a virtual ground in the differential mode and
* carries both halves' currents in the common mode.

.subckt lna_diff_core vdd vss vss_cas vss_out vss_byp iref inp inn srcp srcn
+ drnp drnn outp outn ctap en

* stacks, 96 pairs a half
xhalfp vgp srcp vcas drnp vss lna_half_stack
xhalfn vgn srcn vcas drnn vss lna_half_stack

* bias
xbias vdd iref vcas vb vss en enb lna_diff_bias
xcas  vdd vcas vss vss_cas en lna_cas_bias

* enable, high is on
xen   vdd en enb vss lna_enable

* gate feeds, 15 kohm from vb
XRfeedp vb vgp vss sky130_fd_pr__res_high_po w=0.69 l=31
XRfeedn vb vgn vss sky130_fd_pr__res_high_po w=0.69 l=31

* input DC blocks, 3 pF a half, bottom plates on the driven side
XCblkp1 vgp inp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCblkp2 vgp inp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCblkn1 vgn inn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCblkn2 vgn inn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* output match, 0.91 pF and 1.0 pF tap each half's tank down to 50 ohm
* Csh returns on the output's own pin, which carries no current in the
* differential mode.
XCserp drnp outp sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
XCsern drnn outn sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
XCshp  outp vss_out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCshn  outn vss_out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* drain snubbers, 508 ohm and 27 fF to the supply
* The drain-source wiring makes each drain slightly active from 11 to
* 20 GHz; the snubber's loss there keeps Kdd above 1 and costs 0.2 dB in band.
XRsnp drnp snp vss sky130_fd_pr__res_high_po w=1.41 l=1
XCsnp snp  vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XRsnn drnn snn vss sky130_fd_pr__res_high_po w=1.41 l=1
XCsnn snn  vdd sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* common-mode stabiliser at the drain coils' centre tap, 60 ohm in parallel
* with 1.2 pF from the supply
* The centre tap carries no differential current. In the common mode each
* half sees twice this, which damps the tanks, and 1.2 pF in series with
* the coils traps the common mode in band. Its 0.33 V drop costs only
* M2's headroom.
XRcm1 vdd ctap vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRcm2 vdd ctap vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XCcm  ctap vdd sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4

* supply bypass, 20 pF
XCbyp1  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp2  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp3  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp4  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp5  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp6  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp7  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp8  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp9  vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp10 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbyp11 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bypass damping, 14 units of 102 ohm give 7.3 ohm
XRdamp1  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp2  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp3  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp4  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp5  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp6  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp7  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp8  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp9  nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp10 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp11 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp12 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp13 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdamp14 nbyp vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* substrate pin damped to the bypass pin, 5 units of 102 ohm give 20 ohm
* The stacks' bulk and the substrate under the input wiring close a
* common-mode loop through the vss down-bond alone. 20 ohm to vss_byp
* spreads that pin's return and damps it; vss_out would make it worse.
XRvss1 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss2 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss3 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss4 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss5 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends lna_diff_core
