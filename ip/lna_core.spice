* ---------------------------------------------------------------------------
* lna_core.spice  Drawn core: stack, bias, match and bypass capacitors
* ---------------------------------------------------------------------------
* The core carries no wire loads, because an ideal capacitor fails LVS and
* the extraction of the drawn core gives the wiring.

.subckt lna_core vdd vss vss_cas vss_out vss_byp iref rfi src drn rfo en

* merged stack, 128 pairs
xstack vg src vcas drn vss lna_stack

* bias
xbias vdd iref vcas vg vss en enb lna_bias
xcas  vdd vcas vss vss_cas en lna_cas_bias

* enable, high is on
xen   vdd en enb vss lna_enable

* Magic's MIM generator draws units of 30 x 30 um at most, so the larger
* capacitors are written as parallel units.

* input DC block, 3 pF: small against Cgs in the input resonance
* The bottom plate (second terminal) goes on rfi, which the source drives,
* so its substrate parasitic stays off the gate.
XCblk1 vg rfi sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCblk2 vg rfi sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* output match, 1.8 pF and 0.92 pF tap the tank down to 50 ohm
* Csh carries the output current, so it returns on the output's own pin
* and never through the substrate's.
XCser drn rfo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCsh  rfo vss_out sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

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

* bypass damping, 14 units of 102 ohm (kit model, tt) in parallel give
* 7.3 ohm, the characteristic impedance of the 1 nH bond wire with 20 pF
* The bypass carries the tank's current, so it returns on a pin of its own.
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

* cascode gate hold, 2.7 pF to vdd
* vdd is held in band by the 20 pF bypass and the bond wire. Without this
* hold, the 51 ohm that keeps Cdec's gate resistive above the band on the
* vss_cas pin would put its thermal noise on vcas and, through vg to vcas,
* on the input gate. The bottom plate (second terminal) goes on vcas, where
* its substrate parasitic only adds to the hold.
XCq1 vdd vcas sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCq2 vdd vcas sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* substrate link, 5 units of 102 ohm give 20 ohm from vss to vss_byp
* The stack's bulk and the substrate close a loop through the vss down-bond
* alone. The link spreads that pin's return and damps it. It never goes to
* vss_out or vss_cas, which carry Csh's and Cdec's currents.
XRvss1 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss2 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss3 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss4 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRvss5 vss vss_byp vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends lna_core
