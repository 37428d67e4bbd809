* ---------------------------------------------------------------------------
* amplifier.spice  Core at the top level with its coils
* ---------------------------------------------------------------------------
* The body of lna, with the core instantiated here so that probes below it
* reach the extracted core under the same names. The chip's ground pins
* reach the board through package.spice, and the source coil returns to the
* board directly.

.include package.spice
.include ../ip/coil.spice
.include ../ip/lna_coils.spice
.include ../ip/lna_core.spice
.include ../ip/lna_stack.spice
.include ../ip/lna_pair.spice
.include ../ip/lna_bias.spice
.include ../ip/lna_cas_bias.spice
.include ../ip/lna_enable.spice

xcore vdd vss vss_cas vss_out vss_byp iref rfi src drn rfout en lna_core
xlg   rfin ng coil l={lg_coil}
Rg    ng rfi {rg_est}
xls   src 0 coil l={ls_coil}
xld   vdd drn coil l={ld_coil}
