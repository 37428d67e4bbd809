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
.include lna_enable.spice

.subckt lna vdd vss vss_cas vss_out vss_byp vss_src iref rfin rfout en
xcore vdd vss vss_cas vss_out vss_byp iref rfi src drn rfout en lna_core
xlg   rfin ng coil l={lg_coil}
Rg    ng rfi {rg_est}
xls   src vss_src coil l={ls_coil}
xld   vdd drn coil l={ld_coil}
.ends lna
