* The cells of bench sp_diff
* lna_diff_core
.subckt lna_diff_core vdd vss vss_cas vss_out vss_byp iref inp inn srcp srcn drnp drnn outp outn ctap
.ends lna_diff_core
