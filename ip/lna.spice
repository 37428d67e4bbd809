* ---------------------------------------------------------------------------
* lna.spice  Lenkor amplifier: core, coils and gate resistance
* ---------------------------------------------------------------------------
* The kit's nfet_01v8 has no gate resistance, so Rg_est carries the drawn
* gate: 128 poly fingers of 2.5 um, contacted at both ends with two
* contacts a head and a 0.2 um run from the diffusion to each head.

.include coil.spice
.include lna_core.spice
.include lna_stack.spice
.include lna_pair.spice
.include lna_bias.spice
.include lna_cas_bias.spice

.subckt lna vdd vss iref rfin rfout lg=10.8n ls=0.4n ld=2.9n
.param rg_finger={sw_rp1*2.5/(12*0.15) + (sw_rcp1/2 + sw_rp1*0.2/0.15)/2}
.param rg_est={rg_finger/128}

xcore vdd vss iref rfi src drn rfout lna_core
xlg rfin ng coil l={lg}
Rg  ng rfi {rg_est}
xls src vss coil l={ls}
xld vdd drn coil l={ld}

.ends lna
