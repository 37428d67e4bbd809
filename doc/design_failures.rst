.. ---------------------------------------------------------------------------
.. design_failures.rst  Design failures met on the way
.. ---------------------------------------------------------------------------

Lenkor Design Failures
======================

Each failure below is given with the run that showed it, its cause and its
fix. Sections 1 and 2 were met on the schematic at the typical corner (tt,
1.8 V, 27 C), sections 3 to 6 on the schematic at the corners, and the rest
in the drawn core's DRC, LVS and extraction.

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

3 Reference mirror short of headroom at ss_cold
-----------------------------------------------

The ``bias`` bench left 0.291 V at iref at ss_cold with the reference of two
5/1 um fingers.

Cause
   The pfet_01v8 threshold at -40 C and the overdrive of 20 uA in 10 um
   take 1.33 V of the 1.62 V supply.

Fix
   The reference is four fingers and the output 68, both of 5/1 um, which
   halves the current density and keeps the 1:17 ratio. iref sits at
   0.356 V at ss_cold.

4 Low-threshold mirror moves the bias current
---------------------------------------------

A pfet_01v8_lvt mirror was tried for the same headroom. The ``bias`` and
``power`` benches showed the supply current 3.5% (L 1 um) to 38%
(L 0.35 um) above the pfet_01v8 mirror at tt.

Cause
   The reference sits at about 0.65 V of source-drain voltage and the
   output at about 0.97 V, and the lvt device's output resistance is low
   at these lengths, so the two do not carry the ratio.

Fix
   The mirror stays on pfet_01v8 at the lower current density of section 3.

5 Kit path dropped from the test decks
--------------------------------------

The netlist reader read ``.lib $PDK_ROOT/...`` in a test deck as a line
that ends at `` $``, because ngspice takes `` $`` as the start of an inline
comment, and lost the file name.

Cause
   The case decks named the kit through the environment variable.

Fix
   The case decks carry a marker that each test replaces with the kit path
   from ``$PDK_ROOT``.

6 Gain after the repairs
------------------------

After the repairs of DR13, DR14, DR18 and DR19 and the removal of the wire
loads, the ``sp`` bench on the schematic gave 16.38 dB of S21 at tt against
17.10 dB before, and K at 10 GHz fell from 3.74 to 3.00 (2.29 at ff_cold).
Every row was still met, and the causes were not separated.

7 Damping resistor below the kit's width rule
---------------------------------------------

Magic's full DRC found 14 errors ("xhrpoly resistor width < 0.35") on the
damping units drawn at l = 0.5 um.

Cause
   The kit's generator draws the resistor body 0.16 um shorter than l, so
   l = 0.5 um gives a 0.34 um body.

Fix
   The units are 0.51 um long in the layout and the schematic. The first
   LVS of the whole core then failed on the length alone (0.5 um against
   0.51 um), which the schematic's change mended.

8 Resistors lost after a full DRC
---------------------------------

A GDS written by Magic after ``drc style drc(full)`` had run lost the rpm
layer (86/20), so every resistor read back as generic poly and LVS failed.

Cause
   Once the full rules have checked a cell, Magic's GDS output drops that
   layer, and choosing the output style again does not restore it.

Fix
   ``layout/lna_core.tcl`` writes the GDS and runs no DRC. signoff runs the
   DRC in its own process.

9 Island labels lost in the GDS
-------------------------------

The stack's labels ``xstack/x1/x`` and ``xbias/xrep1/x`` came back from the
GDS as floating nodes, so the islands kept position names in the extraction
and the cascode-node bench had nothing to probe. ``xbias/vb`` on metal2
survived.

Cause
   Magic writes a label on diffusion as text on 65/6, and the kit's GDS
   input attaches text on that layer to no shape.

Fix
   ``layout/diffusion_labels.py`` moves the text to 65/20 after Magic has
   written the GDS, and the extraction names both islands.

10 Drawing slips found by DRC
-----------------------------

The first stack drawing had 20 errors (metal2 spacing and via1 enclosure)
at the right replica's vb stripe, which was drawn toward the wrong side. The
first core had two metal4 spacing errors between the vss via pad and Csh's
bottom-plate strip. Both were redrawn, the second by merging the pad into
the strip, since they are one net.

11 Input and tank detuned by the wiring
---------------------------------------

The ``sp`` bench on the first extracted core gave S11 of -5.4 dB and S21 of
13.6 dB at tt, with the input resonance at 2.08 GHz and the gain peak at
2.13 GHz.

Cause
   The extraction adds about 130 fF from vg to nodes at AC ground (vcas
   81 fF, vss 45 fF), and the drain gains 68 fF to src, 30 fF to vcas and
   80 fF across Cser, where the schematic's wire loads had 20 fF on each
   bus. A copy of the extracted netlist with every wiring capacitor deleted
   gave the schematic's 16.4 dB with the first cut's coils.

Fix
   The coils were set again on the extracted core: Lg 8.1 nH, Ls 0.35 nH
   and Ld 2.75 nH.

12 Instability at 10 GHz from drain-source coupling
---------------------------------------------------

Searching the coils for the extracted core, K fell to 0.76 at 10 GHz with
Ls = 0.55 nH, and to 0.47 at 0.7 nH, while the schematic kept K near 3.

Cause
   The extraction gives 68 fF between drain and source, which the
   schematic does not have. With the source coil this makes a
   Colpitts-like loop at high frequency. Deleting that one capacitor from a
   copy of the extracted netlist raised K from 0.76 to 2.18.

Fix
   The source and drain stripes are 0.70 um apart instead of 0.14 um, the
   strip metal is 0.26 um wide and the cascode bus no longer covers the vg
   bus, which brings the coupling to 55 fF. The rest comes from the
   interleaved strips and straps of the stack and was not broken down
   further. Ls stays at 0.35 nH, which leaves K at 1.33 or more at the four
   corners.

13 Device noise missing from a swept noise run
----------------------------------------------

The model's single-finger bench failed on its first run because the noise
plot held only the input and output spectra, not the finger's generators.

Cause
   ngspice keeps each device's noise vectors only when the noise analysis
   is given its points-per-summary argument. The bench's
   ``noise ... dec 10 0.1e9 10e9`` had none, while the amplifier benches
   had always written ``lin 9 2.40e9 2.48e9 1``.

Fix
   The finger's noise sweeps end with ``1``, and the model fails on any
   missing generator (test ``test_finger_without_a_generator_fails``).

14 Coils read with their value as a net
---------------------------------------

The first model run gave an infinite noise figure at tt, because the source
resistor did not reach rfout.

Cause
   The netlist reader keeps an element's value among its positional fields,
   so each coil's inductor and resistor carried three "nets" and the coil's
   two ends were picked wrongly. Lg was placed from rfin to ground.

Fix
   Only the first two fields of a two-terminal element are nets, and a coil
   whose parts do not leave exactly two ends fails the model.

15 Touchstone runs refused by signoff
-------------------------------------

The first ``make touchstone`` stopped at every corner with SIGNOFF ERROR, and
no file was written.

Cause
   The target wrote its log into the run folder before it started
   ``signoff sim --out`` on that folder, and signoff refuses an ``--out``
   folder that holds files it did not write.

Fix
   Each log is written beside its run folder while the run goes and moved
   into it afterwards, as ``make p1db`` does too.
