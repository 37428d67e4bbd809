Lenkor differential sp run, symmetric core
* ---------------------------------------------------------------------------
* run.sp  Four-port run on a symmetric two-pair core
* ---------------------------------------------------------------------------

.include cells.spice

xdut vdd vss inp inn srcp srcn drnp drnn outp outn lna_diff_core
Lsp  srcp vss 0.3n
Lsn  srcn vss 0.3n
Vdd  vdd  vss 1.8
Lvss vss  0   0.2n

.end
