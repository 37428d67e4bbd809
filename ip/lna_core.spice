* ---------------------------------------------------------------------------
* lna_core.spice  Drawn core: stack, bias, match and bypass capacitors
* ---------------------------------------------------------------------------
* Wire loads stand in for the layout until the core is drawn. They are
* estimated at 0.1 fF/um: 200 um for the stack's gate, source, drain and
* cascode buses, 50 um for every other net.

.subckt lna_core vdd vss iref rfi src drn rfo
.param cwbus=20f cwnet=5f

* merged stack, 128 pairs
xstack vg src vcas drn vss lna_stack

* bias
xbias vdd iref vcas vg vss lna_bias
xcas  vdd vcas vss lna_cas_bias

* input DC block, 3 pF in series with the gate resonance
XCblk rfi vg sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* output match, tapped capacitor to 50 ohm
XCser drn rfo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCsh  rfo vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* supply bypass, 20 pF behind a damping resistor for the bond-wire resonance
XCbyp1 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCbyp2 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCbyp3 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCbyp4 vdd nbyp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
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

.ends lna_core
