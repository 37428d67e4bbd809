* ---------------------------------------------------------------------------
* lna.spice  Lenkor amplifier: core, coils and gate resistance
* ---------------------------------------------------------------------------

.include coil.spice
.include lna_coils.spice
.include lna_core.spice
.include lna_stack.spice
.include lna_pair.spice
.include lna_bias.spice
.include lna_cas_bias.spice

.subckt lna vdd vss iref rfin rfout
xcore vdd vss iref rfi src drn rfout lna_core
xlg   rfin ng coil l={lg_coil}
Rg    ng rfi {rg_est}
xls   src vss coil l={ls_coil}
xld   vdd drn coil l={ld_coil}
.ends lna
