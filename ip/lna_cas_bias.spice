* ---------------------------------------------------------------------------
* lna_cas_bias.spice  Cascode gate divider at three quarters of VDD
* ---------------------------------------------------------------------------
* Four equal res_high_po units, so the ratio holds over the res corners.
* 18 kohm in all draws 100 uA at 1.8 V and gives 3.4 kohm at vcas, a time
* constant of about 15 ns with Cdec.

.subckt lna_cas_bias vdd vcas vss vss_cas en

* divider units, 4.5 kohm each
XRtop  vdd   vcas  vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid1 vcas  nlow1 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRmid2 nlow1 nlow2 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRbot  nlow2 nfoot vss sky130_fd_pr__res_high_po w=1.41 l=18.6

* foot switch, opens the divider when en is low and vcas rises to vdd
* 8 fingers of 5 um give about 30 ohm at ss_hot, under 1% of a unit.
XMfoot nfoot en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* decoupling, 4.5 pF holds the cascode gate at ground in band
* It returns on a ground pin of its own, because on the substrate's pin the
* package inductance turns the cascode gate inductive and the output active.
XCdec1 ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCdec2 ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCdec3 ndec vss_cas sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* decoupling damping, 2 units of 102 ohm (kit model, tt) give 51 ohm
* The pin's 0.2 nH resonates with Cdec near 5 GHz, and above it the gate
* would see an inductance. 51 ohm keeps the gate resistive up to 40 GHz
* and K above 1.3 at ff_cold, where the resistors are low.
XRdec1 vcas ndec vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRdec2 vcas ndec vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends lna_cas_bias
