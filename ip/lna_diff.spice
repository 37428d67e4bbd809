* ---------------------------------------------------------------------------
* lna_diff.spice  Differential amplifier: core, coils and gate resistance
* ---------------------------------------------------------------------------

.include coil.spice
.include lna_diff_coils.spice
.include lna_diff_core.spice
.include lna_half_stack.spice
.include lna_pair.spice
.include lna_diff_bias.spice
.include lna_cas_bias.spice
.include lna_enable.spice

.subckt lna_diff vdd vss vss_cas vss_out vss_byp vss_src iref rfinp rfinn rfoutp rfoutn en
xcore vdd vss vss_cas vss_out vss_byp iref inp inn srcp srcn drnp drnn rfoutp rfoutn ctap en
+ lna_diff_core

* half p
xlgp rfinp ngp coil l={lg_half}
Rgp  ngp inp {rg_half}
xlsp srcp vss_src coil l={ls_half}
xldp ctap drnp coil l={ld_half}

* half n
xlgn rfinn ngn coil l={lg_half}
Rgn  ngn inn {rg_half}
xlsn srcn vss_src coil l={ls_half}
xldn ctap drnn coil l={ld_half}
.ends lna_diff
