.. ---------------------------------------------------------------------------
.. design_failures.rst  Design failures met on the way
.. ---------------------------------------------------------------------------

Lenkor Design Failures
======================

Each failure below was met in a simulation of the schematic at the typical
corner (tt, 1.8 V, 27 C). The cause and the fix are given with the run that
showed it.

1 Gain peak below the band
--------------------------

The first cut used Lg = 15 nH, Ls = 0.25 nH and Ld = 3 nH from hand
estimates of the input and tank capacitances. The ``sp`` bench put the gain
peak at 2.01 GHz, so S21 fell to 12.2 dB at 2.48 GHz and S11 was -4.0 dB
in band.

Cause
   Both resonances carry less capacitance than the hand estimate, so both
   coils were too large.

Fix
   The coils and the output tap were searched together on the ``sp`` and
   ``noise`` benches. Lg = 10.8 nH, Ls = 0.4 nH, Ld = 2.9 nH,
   Cser = 1.8 pF and Csh = 0.92 pF give S21 of 17.1 dB and S11 of
   -19.6 dB in band with a noise figure of 1.77 dB.

2 Reference mirror short of headroom
------------------------------------

The first mirror reference was one pfet_01v8 finger of 4/1 um. An operating
point of the ``sp`` bench's deck at tt showed that it needed a source-gate
voltage of 1.37 V at 20 uA, which left 0.43 V across the reference sink at
1.8 V. At 1.62 V and the slow corner the supply is lower and the threshold
higher, so the sink would be left with too little.

Cause
   The pfet_01v8 threshold is near 1.0 V at this length, and the narrow
   devices ran at a saturation voltage of 0.34 V.

Fix
   The reference is two fingers of 5/1 um and the output 34 such fingers,
   which keeps the 1:17 ratio. The same operating point gives a source-gate
   voltage of 1.23 V and a saturation voltage of 0.22 V at the output.
