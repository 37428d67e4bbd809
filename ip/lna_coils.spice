* ---------------------------------------------------------------------------
* lna_coils.spice  Coil values and gate resistance around the core
* ---------------------------------------------------------------------------
* The kit's nfet_01v8 has no gate resistance, so Rg_est carries the drawn
* gate. Each of the 128 poly fingers is 2.5 um over the diffusion and runs
* 0.15 um on to a poly bar at both ends. Each bar joins two fingers and
* carries two contacts, so a finger end sees one contact's resistance.

* Ls sets the real part of the input impedance (about 40 ohm with the
* cascode gate held to vdd) and Lg centres the match at 2.44 GHz.
.param lg_coil=7.6n
.param ls_coil=0.5n
.param ld_coil=2.75n
.param rg_finger={sw_rp1*2.5/(12*0.15) + (sw_rcp1 + sw_rp1*0.15/0.15)/2}
.param rg_est={rg_finger/128}
