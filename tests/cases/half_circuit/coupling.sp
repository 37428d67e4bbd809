Elements between the halves and to shared nets
* ---------------------------------------------------------------------------
* coupling.sp  One element of each kind of place in the half circuit
* ---------------------------------------------------------------------------
* a and b are nets of half p, their images a_n and b_n are in half n,
* and vdd and vss are shared.

Cimage  a    a_n  2f
Ccross1 a    b_n  3f
Ccross2 a_n  b    3f
Cshared a    vdd  5f
Cinside a    b    7f
Chalfn  a_n  b_n  7f
Cbias   vdd  vss  11f
Rimage  b    b_n  400
Rshared b    vss  1k
Rhalfn  b_n  vss  1k
.end
