* ---------------------------------------------------------------------------
* coil.spice  Lumped coil with a Q of 12 at 2.44 GHz
* ---------------------------------------------------------------------------

.subckt coil a b l=1n
Lcoil a mid {l}
Rloss mid b {2*3.14159265*2.44e9*l/12}
.ends coil
