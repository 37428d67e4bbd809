* ---------------------------------------------------------------------------
* lna_diff_coils.spice  Coil values and gate resistance of each half
* ---------------------------------------------------------------------------
* Each half's gate resistance follows the single-ended stack's drawn
* geometry (lna_coils.spice) over 96 fingers.

.param lg_half=10.8n
.param ls_half=0.7n
.param ld_half=5.5n
.param rg_half_finger={sw_rp1*2.5/(12*0.15) + (sw_rcp1 + sw_rp1*0.15/0.15)/2}
.param rg_half={rg_half_finger/96}
