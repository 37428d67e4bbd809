Lenkor sp run, single-ended core cut down to its wiring
* ---------------------------------------------------------------------------
* run.sp  Two-port run on a core of wiring capacitors
* ---------------------------------------------------------------------------

.include cells.spice

xdut vdd vss vss_cas vss_out vss_byp iref rfi src drn rfo lna_core
Vdd  vdd vss 1.8
Lvss vss 0   0.2n

.end
