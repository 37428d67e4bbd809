Lenkor differential noise run, cut-down core
* ---------------------------------------------------------------------------
* run.sp  Differential noise run on a two-pair core
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include cells.spice
.temp 27

* amplifier and supply
xdut vdd 0 inp inn srcp srcn drnp drnn outp outn lna_diff_core
Lsp  srcp 0 0.3n
Lsn  srcn 0 0.3n
Vdd  vdd  0 1.8

* balun and ports
Vs   emf  0    dc 0 ac 1
Ep   ep   0    emf 0 0.5
En   en   0    emf 0 -0.5
Rsp  ep   inp  50 noisy=0
Rsn  en   inn  50 noisy=0
Rlp  outp 0    50 noisy=0
Rln  outn 0    50 noisy=0

.control
set num_threads=1
set filetype=ascii
noise v(outp,outn) Vs lin 9 2.40e9 2.48e9 1
setplot noise1
write noise_diff.raw all
.endc
.end
