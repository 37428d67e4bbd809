* ---------------------------------------------------------------------------
* lna_core.spice  Drawn core: stack, bias, match and bypass capacitors
* ---------------------------------------------------------------------------
* Wire loads stand in for the layout until the core is drawn. They are
* estimated at 0.1 fF/um: 200 um for the stack's gate, source, drain and
* cascode buses, 50 um for every other net. The bias blocks take the same
* estimate for their inner nets. The stack's islands have no wire.

.subckt lna_core vdd vss iref rfi src drn rfo
.param cwbus=20f cwnet=5f

* merged stack, 128 pairs
xstack vg src vcas drn vss lna_stack

* bias
xbias vdd iref vcas vg vss lna_bias cwnet={cwnet}
xcas  vdd vcas vss lna_cas_bias cwnet={cwnet}

* Magic's MIM generator draws units of 30 x 30 um at most, so the larger
* capacitors are written as parallel units.

* input DC block, 3 pF: small against Cgs in the input resonance
XCblk1 rfi vg sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCblk2 rfi vg sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* output match, 1.8 pF and 0.92 pF tap the tank down to 50 ohm
XCser drn rfo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCsh  rfo vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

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

* bypass damping, about 4 ohm against the bond-wire resonance near 1.1 GHz
XRdamp nbyp vss vss sky130_fd_pr__res_high_po w=40 l=0.5

* wire loads
Cwvg   vg   vss {cwbus}
Cwsrc  src  vss {cwbus}
Cwdrn  drn  vss {cwbus}
Cwvcas vcas vss {cwbus}
Cwrfi  rfi  vss {cwnet}
Cwrfo  rfo  vss {cwnet}
Cwvdd  vdd  vss {cwnet}
Cwiref iref vss {cwnet}
Cwnbyp nbyp vss {cwnet}

.ends lna_core
