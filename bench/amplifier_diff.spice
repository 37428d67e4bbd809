* ---------------------------------------------------------------------------
* amplifier_diff.spice  Differential core at the top level with its coils
* ---------------------------------------------------------------------------
* The body of lna_diff, with the core instantiated here so that probes below
* it keep their names. The source coils meet at vss_src, which returns to
* the board through its own down-bond in package.spice.

.include package.spice
.include ../ip/coil.spice
.include ../ip/lna_diff_coils.spice
.include ../ip/lna_diff_core.spice
.include ../ip/lna_half_stack.spice
.include ../ip/lna_pair.spice
.include ../ip/lna_diff_bias.spice
.include ../ip/lna_cas_bias.spice
.include ../ip/lna_enable.spice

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
