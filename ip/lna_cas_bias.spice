* ---------------------------------------------------------------------------
* lna_cas_bias.spice  Cascode gate divider at three quarters of VDD
* ---------------------------------------------------------------------------
* Four equal res_high_po units, so the ratio holds over the res corners.
* 18 kohm in all draws 100 uA at 1.8 V and gives 3.4 kohm at vcas, a time
* constant of about 15 ns with Cdec.

.subckt lna_cas_bias vdd vcas vss

* divider units, 4.5 kohm each
XRtop  vdd   vcas  vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid1 vcas  nlow1 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid2 nlow1 nlow2 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRbot  nlow2 vss   vss sky130_fd_pr__res_high_po w=1.41 l=18.6

* decoupling, 4.5 pF holds the cascode gate at ground in band
XCdec1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCdec2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCdec3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

.ends lna_cas_bias
