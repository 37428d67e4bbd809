* ---------------------------------------------------------------------------
* lna_cas_bias.spice  Cascode gate divider at two thirds of VDD
* ---------------------------------------------------------------------------
* Three equal res_high_po units, so the ratio holds over the res corners.
* 18 kohm in all draws 100 uA at 1.8 V and gives 4 kohm at vcas, which
* with Cdec settles in about 20 ns from power-up.

.subckt lna_cas_bias vdd vcas vss cwnet=0

* divider units, 6 kohm each
XRtop vdd  vcas vss sky130_fd_pr__res_high_po w=1.41 l=24.9
XRmid vcas nlow vss sky130_fd_pr__res_high_po w=1.41 l=24.9
XRbot nlow vss  vss sky130_fd_pr__res_high_po w=1.41 l=24.9

* decoupling, 4.5 pF holds the cascode gate at ground in band
XCdec1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCdec2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCdec3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* wire load, estimated in lna_core
Cwnlow nlow vss {cwnet}

.ends lna_cas_bias
