.. ---------------------------------------------------------------------------
.. design_failures.rst  Design failures met on the way
.. ---------------------------------------------------------------------------

Lenkor Design Failures
======================

Each failure below is given with the run that showed it, its cause and its
fix. Sections 1 and 2 were met on the schematic at the typical corner (tt,
1.8 V, 27 C), sections 3 to 6 on the schematic at the corners, sections 16
to 18 on the extracted core in the package, sections 21 to 23 on the
differential schematic in the package, and the rest in the drawn core's DRC,
LVS and extraction and in the model.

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

16 Unstable on a package ground return
--------------------------------------

The signed-off core was put on a package model with the source coil
returned to the board on its own and every other return of the chip through
one pin of 0.2 nH and 0.05 ohm. The sp bench at tt, swept from 0.1 to
40 GHz on the extracted core, gave K of -0.66 at 6.2 GHz with abs(S22) of
1.009, so the output port was active. On the ideal ground of the earlier
benches the same netlist had K of 1.63 or more up to 10 GHz.

Cause
   Every return of the core shared the pin: the output match's shunt
   capacitor and the bypass carry the output and tank currents, and the
   cascode gate's decoupling, the bias decoupling and the substrate under
   the stack sense the pin's voltage. Each path was found by moving one
   return at a time from the pin to the board in a copy of the run's
   extracted netlist, at tt with 100 MHz steps, and reading the least K
   (and mu where K hides it) as listed below.

   ================================================ ========================
   Return moved to the board                        Least K (0.1 to 10 GHz)
   ================================================ ========================
   none                                             -0.66 at 6.2 GHz
   Csh, the output match's shunt capacitor          0.04 at 9.5 GHz
   bypass damping                                   -1.02 at 5.2 GHz
   Cdec, the cascode gate's decoupling              0.04 at 6.3 GHz
   Cvb, the bias decoupling                         -0.67 at 6.1 GHz
   divider foot                                     -0.66 at 6.2 GHz
   bulk of every transistor (substrate)             -0.67, mu 0.48 at 6.8 GHz
   every return but the bulk                        0.78 at 7.3 GHz
   every return                                     1.23 at 10 GHz
   ================================================ ========================

   No single path is enough. Cdec and Csh carry most of the loop, the
   substrate closes the rest, and the bypass damping also damps the pin, so
   moving it alone made the amplifier worse.

Fix
   The core has four ground pins, each with its own down-bond. ``vss`` keeps
   the substrate, the stack's bulk and the bias, ``vss_cas`` takes Cdec,
   ``vss_out`` takes Csh and ``vss_byp`` takes the bypass damping. The
   bypass and Csh cannot share ``vss``: Csh left there gave K of -0.88 at
   5.1 GHz, and Cdec on the output's pin gave -0.94 at 6.2 GHz.

17 Cascode decoupling on a pin of its own, undamped
---------------------------------------------------

With Cdec, Csh and the bypass each on a pin of 0.2 nH (and the stack's
drain-source coupling removed from the copy), K was 1.36 or more up to
10 GHz but fell to -2.43 at 16.7 GHz, with abs(S22) of 2.59 at 18.7 GHz.

Cause
   Cdec (4.5 pF) and the pin's 0.2 nH are in series resonance near 5 GHz,
   and above it the cascode gate sees an inductance. A common-gate device
   with an inductive gate shows negative resistance at its drain.
   Returning Cdec to the stack's source instead gave the same fault at
   16.4 GHz (K of -0.34), through Ls. A gate resistor of 3 to 10 ohm
   between the divider and M2's gates left K at -0.63 to 0.11 near 14 GHz.

Fix
   Cdec is damped by 51 ohm in series (two res_high_po units of
   5.73 x 0.51 um). In the same copy, 10 ohm left K at 0.52 at 16.7 GHz and
   20 ohm gave 1.05 at ff_cold. Three units (34 ohm) were drawn first, and
   on the redrawn core's extraction they left K at 0.99 at 7.6 GHz at
   ff_cold, where the resistors are low. Two units give 1.39 there. The input
   match moved with the package, so Ls was raised from 0.35 to 0.55 nH,
   which brought S11 from -8.2 to -12.1 dB at tt in the same copy.

18 Drain and source straps side by side over the stack
------------------------------------------------------

The extracted core coupled drn to src by 55 fF. With the source coil this
made the output port slightly active from about 12 to 35 GHz on an ideal
ground (K of 0.09 at 18.6 GHz at tt), and on the package it cost K at 7 to
8 GHz (0.79 at ff_cold, against 1.47 in a copy of the netlist without that
capacitor).

Cause
   Each row carried a source stripe and a drain stripe on metal2 0.7 um
   apart, and eight metal3 straps of the two nets alternated over the rows,
   each crossing the other net's stripes.

Fix
   Each contact strip climbs only at its own end of the row, sources to
   metal3 lanes over the vg bus and drains through via3 to metal4 lanes
   over the cascode bus. Rows 2 and 3 are turned so that like ends face
   each other, so only the middle gap holds one lane of each net, 1.9 um
   apart on different metals. All source lanes leave to the left and all
   drain lanes to the right. The coupling is now 33.9 fF. Of that, 28.7 fF
   is the side coupling of the 128 neighbouring source and drain contact
   strips inside the fingers (metal1 0.53 um and li 0.62 um apart), which
   any multi-finger device has and no wiring can remove. Each strip's via
   landing beside the neighbouring strips of the other net adds 1.9 fF a
   net, and the lanes, straps and bars of the two nets 1.6 fF. Trimming each
   strip's metal1 to its own landing half was measured on one row (7.2 to
   3.3 fF) but was not drawn, because the far half of each strip would
   carry its current through about 1.2 um of li in series with the source.

19 Slips in the stack's new wiring
----------------------------------

The first extraction of the new wiring had src short of 96 diffusions and
drn short of all 128, while vcas held 96 of them. After that was mended,
KLayout's rule m4.5ab and Magic's met4.5b flagged the drain's metal4 strap
0.3 um from the vcas route.

Cause
   A rectangle was given its corners in the wrong order, so a metal3 block
   ran from the left edge across the vcas strap and shorted three rows'
   source lanes to it. The drain strap is 3.5 um wide, and metal4 wider
   than 3 um needs 0.4 um of space.

Fix
   The rectangle's four coordinates are given explicitly, and both side
   straps sit 1.3 um from the stack's edges.

20 Bond wire written twice in the cascode-node bench
----------------------------------------------------

The first ``cascode_node`` run on the package stopped at tt with "device
already exists" on ``lbond``, so the row had no value.

Cause
   ``lenkor/cascode_node.py`` writes its own deck around
   ``bench/amplifier.spice`` and still carried the supply's bond wire, which
   the package file now holds.

Fix
   The deck keeps only its supply source, reference sink and ports, and the
   reference sink returns to vss as in the other benches.

21 Differential drains active above the band
--------------------------------------------

The first cut of the differential core (schematic with its wire loads,
``sp_diff`` at tt on the package) had Kdd of -0.90 at 17 GHz and 0.80 at
10 GHz. abs(Sdd22) rose to 1.002 from 11 to 20 GHz, while the common mode
held. A copy without the 25 fF drain-source wire load had Kdd of 1.99 or
more, and 12 fF still gave 0.79.

Cause
   The drain-source coupling with the source node makes each drain
   slightly active, as in design failure 18. The single-ended core hides it
   because its cascode gate sees the 51 ohm decoupling damping, whose loss
   reaches M2's gate. In the differential mode vcas is a virtual ground, so
   that loss is gone.

Fix
   Each drain has a snubber of 508 ohm and 27 fF to the supply, which is
   lossy from 10 to 20 GHz and nearly open in band. Kdd is 1.67 or more to
   40 GHz at the four corners, for 0.2 dB of gain. Other fixes were tried at
   tt and ff_cold and dropped. 100 to 800 ohm between the sources gave Kdd
   of 0.73 at best, 100 fF more on each source moved the dip down to 14 GHz
   (-1.12), 2 ohm in series with each output gave 0.19, and a cascode gate
   resistor per half gave 0.39, 0.99 and 0.84 at 25, 51 and 100 ohm (at
   100 ohm the dip moved down to 3 GHz). Cross-coupled 25 fF capacitors from
   each drain to the other half's source cancel the coupling (Kdd 1.70 at
   ff_cold), but 12 fF gives 0.36, so they hold only while they match a
   parasitic that is not drawn yet. A drain-to-drain snubber of 200 ohm and
   0.3 pF gave Kdd of 5 and cost 4.5 dB of gain.

22 Common-mode gain near the differential gain
----------------------------------------------

The first cut had 14.6 ohm from the supply to the drain coils' centre tap.
At tt on the package Scc21 was 10.1 dB against Sdd21 of 15.0 dB, only 5 dB
of rejection. Without the resistor the rejection was 2.7 dB, and at 0.5 nH
a pin Kcc fell to 0.63 at 4.3 GHz.

Cause
   The common-mode current sees the same tank and the same output match as
   the differential current. A resistor at the centre tap damps only the
   tank, and the output match still loads each drain with the transformed
   load. Resistors of 30, 60 and 120 ohm alone gave Scc21 of 8.7, 7.7 and
   7.2 dB with about 14.6 dB of Sdd21. Csh between the outputs in place of
   two Csh to vss_out raised Scc21 by 1.3 dB. A resistor of 5 or 10 ohm at
   the source coils' centre, with its 24-times image under the replica,
   gave 9.3 and 8.4 dB.

Fix
   60 ohm in parallel with 1.2 pF from the supply to the centre tap. In the
   common mode each half sees twice this in series with its drain coil, so
   1.2 pF nearly cancels the coil's reactance in band and the tank collapses.
   Scc21 is 4.2 dB against 16.8 dB of Sdd21 at tt, at least 12.5 dB of
   rejection at the four corners, with Kcc of 1.41 or more to 40 GHz at
   0.2 nH and 1.09 or more at 0.5 nH. Its 0.33 V drop costs only M2's
   headroom. The differential mode does not see it.

23 Half current over the sizing sweep's power bar
-------------------------------------------------

The first cut of the differential core ran each half at 2.76 mA (mirror of
11.5 times the reference). It met every row on the schematic, and its 20
power samples at tt gave 9.24 to 11.20 mW, but ``make sizing`` put 96 pairs
at 2.75 mA at 10.53 mW for the whole core, over the 10.5 mW mean that the
power budget's worst sample of 11.5 mW allows.

Cause
   The plan's half current was set before the sweep, and the mirror and
   replica mismatch, which both halves share, spreads the power with a
   sigma of 0.45 mW.

Fix
   The mirror gives 10.5 times the reference (42 fingers of 5/1), so each
   half runs at 2.52 mA. The 20 samples give 8.46 to 10.31 mW, for 0.05 dB
   more noise figure and 0.3 dB less gain at ss_hot.

24 Common mode on the substrate pin alone
-----------------------------------------

With every other pin at 0.2 nH, 0.5 nH on ``vss`` alone made the common
mode unstable on the four-port (DR33). Kcc from 0.1 to 40 GHz was 0.88 at
tt, 0.49 at ff_cold, 0.84 at ss_cold and 0.79 at fs_cold, 0.82 at ff_cold
already at 0.4 nH, and 0.09 to 0.24 at 1 nH with its minimum near 3.5 GHz.
Every pin together at 1 nH still held, and the record of that time raised
every pin together, so it could not see this.

Cause
   The stacks' bulk takes the drains' and sources' junction currents into
   ``vss``, and the substrate under the input and gate wiring (38 fF and
   34 fF a half) carries that pin's voltage back into the gates. The other
   pins each held alone to 2 nH (Kcc 1.21 or more).

Fix
   20 ohm of res_high_po (five units of 102 ohm) from ``vss`` to
   ``vss_byp`` inside ``lna_diff_core`` spreads the pin's return and damps
   the loop. The following table gives the tries on the schematic with its
   estimated wire loads, each run once with ``signoff sim
   signoff/lenkor_diff.toml sp_diff --at`` at the return named. The figure
   is Kcc from 0.1 to 40 GHz at ff_cold (tt in parentheses).

   ================= ================ ================ ===========================
   Path from vss     vss at 0.5 nH    Every pin 0.5 nH Other pins alone at 0.5 nH
   ================= ================ ================ ===========================
   none              0.487
   10 ohm to vss_cas 1.336 (1.336)    1.066 (1.065)    vss_cas 1.302 (1.292),
                                                       vss_out 1.423, vss_byp
                                                       1.210, vss_src 1.41
   10 ohm to vss_byp 1.316            1.083            vss_byp 1.265
   5 ohm to vss_byp  1.290            1.079
   20 ohm to vss_byp 1.345            1.087
   ================= ================ ================ ===========================

   With 10 ohm to ``vss_cas``, 1 nH on ``vss`` gave 1.311. Every try left
   the differential mode as it was (Sdd21 18.295 dB, Sdd11 -13.85 dB,
   Sdd22 -12.4 dB and Kdd 1.674 at ff_cold). 20 ohm to ``vss_byp`` gave
   the highest Kcc both with ``vss`` alone and with every pin at 0.5 nH,
   and ``vss_byp`` already carries the bypass damping. A path to
   ``vss_out`` makes it worse, because that pin carries Csh's current
   (10 ohm gave Kcc of -0.15 at ff_cold, DR37). A shield under the input
   was not taken either. It raises ``inp`` from 38 fF to about 150 fF a
   half, which gives Sdd11 of -5.96 dB against the -8 dB limit and a noise
   figure of 2.61 dB at tt (DR39).

   In the record of ``make common_mode_return`` (``doc/common_mode_return.rst``,
   schematic with estimated wire loads) every pin alone and every pin
   together now hold to 1 nH at the four corners. With ``vss`` alone at
   0.5 nH Kcc is 1.331 to 1.345, at 1 nH 1.321 to 1.331, and with every pin
   at 0.5 nH 1.087 to 1.094. The path costs some margin at the package's
   own 0.2 nH a pin. Kcc there is 1.383 at tt and 1.393 at ff_cold, against
   1.433 and 1.444 on a copy of the schematic without the path (``signoff
   sim signoff/lenkor_diff.toml sp_diff --corner tt,ff_cold``, run once).

25 Differential core's ports shorted in LVS
-------------------------------------------

The first cut of the drawn differential core failed LVS with the ports inp
and inn shorted and outp and outn shorted.

Cause
   Half n's passives are drawn in half p's frame and mirrored, and hand
   their geometry back in half p's frame. The port labels of the inputs and
   outputs took that geometry as it was, so inn and outn were placed on
   half p's nets.

Fix
   The input and output labels are mirrored to their own side like every
   other rectangle of half n.

26 Cascode decoupling damping left open
---------------------------------------

With the labels mirrored, LVS found 9 resistors against 10 in the
schematic, and the Cdec top plates (xcas/ndec) on a net of their own with
no resistor.

Cause
   The divider's damping pair climbs to a metal4 line that stops at the
   divider's height. In the single-ended core the vcas route runs across
   that height and joins both, but the differential core takes vcas up on
   metal5 and nothing crossed the gap.

Fix
   A metal4 line at the divider's height joins the damping's line to the
   divider's vcas pad. LVS matches.

27 Slips found by DRC in the differential core
----------------------------------------------

Once LVS matched, the kit's DRC found three faults in the differential
core: metal3 at 0.1 um from half p's src bar (met3.2, 16 markers), metal3
within 1.34 um of the replica decoupling's capm (capm.11 and capm.2b_a, 36
markers) and a metal1 spacing next to wide metal1 under the mirror
(met1.3a, 2 markers).

Cause
   The replica decoupling's bottom-plate route took its x from the wrong
   field of the src bar and ran under the bar. The vb lead climbed to the
   top plates on a metal3 pad between the two units, and a short metal3
   bridge joined their bottom plates 0.1 um from the capm edge. One vdd
   tap under the mirror output ended 0.19 um from a source strip's stub.

Fix
   The route runs 0.9 um beyond the src bar's end. The vb lead climbs above
   the units and its metal4 comes down between them, and the bottom plates
   are joined over their whole height as in the bypass. The vdd taps under
   the mirror moved 0.3 um, mirrored about the centre line. DRC is clean.

28 A against B figure refused the first extracted run
-----------------------------------------------------

The first ``sp_diff`` run on the extracted core (``signoff sim
signoff/lenkor_diff.toml sp_diff --corner tt``) printed no figure at all,
because its post script stopped on 694 capacitances without an image in
the other half, the first drnn to net_28_86_15_34 (0.00145 fF) against
drnp to the same net.

Cause
   The symmetry figures skip nets named by their position, but knew only
   Magic's form (a_12_34#). signoff names an unlabelled net of the
   extraction by its x and y instead (net_28_86_15_34 for 28.86 and
   15.34 um), so the replica's islands near the centre line were taken
   for shared nets. The replica unit is not itself a mirror image, so a
   coupling of 0.00145 fF to drnn with none to drnp counted against the
   halves.

Fix
   Both forms are taken as position names, and the nets under them are
   pooled, so each named net's coupling to all of them is compared with its
   image's. On the drawn core the worst pair is then inp to vdd against inn
   to vdd (2.529 fF each), a ratio of 0.0003.

29 Model refused the drawn divider's joints
-------------------------------------------

The first ``model_diff`` run on the extracted core (``signoff sim
signoff/lenkor_diff.toml model_diff --corner tt``) stopped on the net
``net_n55_39_n125_575``, which the half circuit placed in neither half.

Cause
   The cascode divider's three res_high_po units are joined by two nets
   that no label names, so the extraction gives them position names in
   place of ``xcas_nlow1`` and ``xcas_nlow2``. The half circuit knew only
   the schematic's names for the shared nets.

Fix
   A net under a position name that reaches only shared nets through
   resistors and transistors is shared too, and one that reaches a net of
   either half still fails. The model then reads 2.003 dB against the
   transistors' 2.004 dB at tt on the extraction.

30 Planted fault lost with the drawn core
-----------------------------------------

The first ``signoff run signoff/lenkor_diff.toml`` on the extracted core
failed its faults check: the centre tap decoupled to ``vss_byp`` no longer
moved the rejection row.

Cause
   The patch added the decoupling to ``ip/lna_diff_core.spice``. Once the
   cell has its layout, every bench simulates the extraction of the GDS,
   so a change to the core's schematic alone never reaches a bench.

Fix
   The patch puts the same 7.2 pF where the drain coils meet ``ctap`` in
   the amplifier around the core (``bench/amplifier_diff.spice``). There it
   gives 2.28 dB of rejection at tt against the row's 10 dB (``signoff sim
   signoff/lenkor_diff.toml sp_diff --corner tt`` on a patched copy).

31 Planted faults of the single-ended core lost their target
-------------------------------------------------------------

The first clean-clone CI run after the stack painter moved to
``layout/painters.tcl`` failed the faults checks of
``signoff/lenkor.toml`` and ``signoff/lna_core.toml``: the patches
``cascode_decoupling_undamped.patch`` and ``cascode_pad_on_vg_bus.patch``
no longer applied.

Cause
   Both patches edited ``layout/lna_core.tcl`` at code that now sits, as it
   was, in ``layout/painters.tcl``, which both cores source. The single-ended
   GDS was checked unchanged by XOR after the move, but the patches were not
   applied again.

Fix
   Both patches edit the same lines in ``layout/painters.tcl``. On patched
   copies rebuilt with ``make -B layout``, the first gives K to 40 GHz of
   -2.66 at tt (``signoff sim signoff/lenkor.toml sp --corner tt``), and the
   second fails LVS of ``lna_core`` with vg and vcas merged (``signoff
   extract signoff/lna_core.toml lna_core``).

32 Substrate link alone broke the input match at 0.5 nH
-------------------------------------------------------

The first try at 0.5 nH a pin put an ideal resistor from ``vss`` to
``vss_byp`` beside the extraction of the 1cc588b drawing (``signoff sim
signoff/lenkor.toml sp --corner tt,ff_cold --at ground_return=0.5n --at
rlink=10,20,40,80`` on a scratch copy of ``bench/amplifier.spice``). The
link closed the loop, but no value held K and S11 together.

.. list-table::
   :header-rows: 1

   * - Link
     - K to 40 GHz, ff_cold
     - S11, ff_cold
     - K to 40 GHz, tt
     - S11, tt
   * - 10 ohm
     - 1.14
     - -7.68 dB
     - 1.15
     - -7.95 dB
   * - 20 ohm
     - 1.13
     - -8.04 dB
     - 1.15
     - -8.35 dB
   * - 40 ohm
     - 0.96
     - -8.87 dB
     - 1.09
     - -9.13 dB
   * - 80 ohm
     - 0.70
     - -9.61 dB
     - 0.85
     - -9.81 dB

Cause
   The match was centred but shallow. The input's real part was 22 ohm
   with the 20 ohm link and 28 ohm without it, against 50 ohm. Holding
   vcas in band raised it to about 40 ohm (section 34), so most of the
   shortfall came from the cascode gate's signal reaching the input gate
   through the 68 fF from vg to vcas, and the link adds the tank's return
   bounce to that path.

Fix
   A larger Ls restored the match but cost noise figure: with the 20 ohm
   link, Ls of 0.7, 0.85 and 1.0 nH gave S11 of -9.58, -10.40 and -10.55 dB
   at ff_cold (Lg 8.1 nH) and 0.02 to 0.12 dB of noise figure at tt. The
   design instead holds the cascode gate to vdd with a MIM (section 34),
   which raises the input's real part to about 40 ohm, and then returns to
   a smaller Ls (0.5 nH) and Lg (7.6 nH).

33 Cascode gate mode bared by the redraw
----------------------------------------

With the strips trimmed, the G2 bars and the cascode bus kept to the drain
ends, and no substrate link yet, K at ff_cold fell from 1.39 to 0.915 at
7.7 GHz on the extraction (``signoff sim signoff/lenkor.toml sp --corner
tt,ff_cold``).

Cause
   The redraw removed 32 fF of vg to vcas, which had damped the cascode
   gate's mode near 7.7 GHz through the input. On a copy of that extracted
   netlist, 31.7 fF added back from vcas to vg gave K of 1.386, 16.2 fF from
   vcas to src 1.045 and 8.9 fF from vcas to vss 0.890. The trimmed strips
   alone gave 1.445.

Fix
   The 20 ohm link from ``vss`` to ``vss_byp``, drawn in the same change,
   gives K of 1.470 at ff_cold and 1.689 at tt.

34 Damping noise on the cascode gate
------------------------------------

On the extraction of the 1cc588b drawing, noise figure at tt was 1.955 dB,
and about 0.2 dB of it was the 51 ohm damping of Cdec reaching the input
gate through vg to vcas (design review, DR41). The review's tries with a
second, undamped or lightly damped capacitor from vcas to ``vss_cas`` broke
K (-2.36 undamped, 0.23 and 0.75 with 10 and 20 ohm in series).

Cause
   Every return to ``vss_cas`` passes the pin's inductance, which resonates
   with a quiet capacitor and turns the cascode gate inductive above the
   band. The damping that stops it is the noise source.

Fix
   The quiet capacitor goes to vdd, which the 20 pF bypass, its 7.3 ohm
   damping and the 1 nH supply bond hold in band and damp above it. Ideal
   capacitors from vcas to vdd beside the extraction (link 20 ohm, Ls
   0.7 nH, Lg 8.1 nH) gave, at tt, noise figures of 1.816 and 1.795 dB for
   2 and 5 pF direct (1.833 and 1.823 dB with 10 ohm in series), against
   1.982 dB without, and K to 40 GHz of 1.08 or more at ff_cold and tt with
   every pin at 0.5 nH. The input's real part rose from 28 to about 40 ohm,
   so S21 fell by about 1.5 dB. Ls 0.55 nH left 12.89 dB at ss_hot, so Ls
   went to 0.5 nH and Lg to 7.6 nH (12.9 dB at ss_hot rose to 13.25 dB, and
   noise figure at tt fell to 1.732 dB with 3 pF). The differential core
   does not gain: its ``noise_diff`` at tt read 2.0202 dB with 0, 3 and
   5 pF from vcas to vdd beside its extraction, because its vcas noise is
   common mode.

35 Replica vias left without metal2
-----------------------------------

The first DRC after the source-end cascode bus was removed failed KLayout's
m2.5 (8 markers) and Magic's met2.5 (32 markers) at the replica's G2 via1
near x 113.3 and 145.2 um.

Cause
   The replica's G2 bars are contacted at both ends, and the full-width bus
   that covered their vias at the stack rows' source ends was gone.

Fix
   A metal2 patch covers each replica unit at those ends. DRC is clean.

36 Cascode gate hold shorted vcas to vdd
----------------------------------------

The first drawing of the hold capacitor ran a metal4 bar from its column's
upper top plate straight across to the bypass's vdd bar. LVS found 150 nets
in the layout against 151 in the schematic, with port vdd holding the 136
cascode gates.

Cause
   The bar crossed the metal4 strip that Magic's MIM generator draws up the
   column's right side to contact the bottom plates, which carry vcas.

Fix
   vdd leaves the top plate on its left side, climbs to metal5 to cross the
   column and drops onto the bypass bar with a via4. A MIM column is left
   from its top plate on the side away from the bottom-plate strip, or
   above the column's top, never across the strip.

37 Enable line coupled to one half's input
------------------------------------------

The first drawing of the differential core's ``en`` ran on metal2 under the
vdd bar, about 4.3 um below half p's input capacitor. The ``sp_diff`` bench
stopped before any row with "1 capacitances have no image in the other
half, first en-inp (0.04861 fF)".

Cause
   The line was inside the extraction's 8 um side halo of half p's input
   block, and ``en`` has no image in half n, so the A against B check of the
   extracted capacitances refuses any coupling to ``inp``.

Fix
   The line runs at y -49.0 to -48.7 um, more than 8 um from the input
   block. The extraction then has no ``en`` to ``inp`` capacitance, and
   ``sp_diff`` at tt met every row with an A against B ratio of 0.00027.

38 Cascode gate a fraction of a millivolt over VDD as en rises
--------------------------------------------------------------

The ``wake`` bench on the extracted core read a largest terminal voltage of
1.8002 V at tt, 1.00011 of VDD, against the row ``mode_change_stress`` of at
most VDD: M2's vcas to ground, 0.2 mV over VDD at 20.49 ns, as ``en``
crosses. The same bench gave 1.00014 at ss_cold, and ``wake_diff`` gave
1.00025 at tt (1.8005 V) and 1.00034 at ss_cold, each at M2p's vcas. Every corner
misses, both versions (``signoff sim`` of ``off wake`` and ``off_diff
wake_diff`` at the four corners, run once on commit 223367d).

Cause
   In the off state the divider's foot is open and vcas rises to VDD, and
   M2's drain sits at VDD through Ld, so M2's gate and drain stand at exactly
   the chip's supply against its grounded bulk (design review, DR45), and the
   row has no margin at all. As ``en`` rises its edge couples into the open
   foot node through the foot switch's gate to drain capacitance and the
   extraction's 1.03 fF from ``en`` to it, and lifts that node to 1.94 V
   (1.88 V over one tone cycle) for a moment. Its charge reaches vcas
   through the lower divider units and lifts vcas 0.21 mV over VDD. ``en``
   also couples 5.2 fF to the core's vdd, and the divider's current step
   rings the bond and the bypass, which moves the chip's own vdd by 0.02 to
   0.06 mV.

Attempts
   Each was run on a scratch copy of the ``wake`` deck at tt on the
   extraction, with ideal elements added beside the core, its run cut to
   45 ns with the stack's terminals saved, and the figure read by the
   bench's own one-cycle means.

   1. 1 pF from the foot node to vss, to take the edge's charge: 1.80006 V
      (1.00003), now at M2's drain at 20.35 ns.
   2. The same and ``en`` slowed by 30 kohm of source resistance: 1.80004 V
      (1.00002), M2's drain at 23.50 ns, from the supply's ring. ``en``
      slowed alone, without the capacitor, read 1.80045 V, worse, because
      the slow edge holds the foot node up for longer.
   3. ``en`` slowed by 300 kohm with 200 fF at the foot node: 1.80033 V
      (1.00018), vcas at 27.11 ns, and M2's drain 1.800001 V.

Result
   None of the three reaches VDD. With vcas and the drain at the supply in
   the off state, the chip's own supply moves by tens of microvolts at any
   edge of ``en``, which is more than a row of zero margin allows, so the
   drawn design is left as it is. The row stands in ``signoff/pending``
   with its best figures, 1.00014 (single-ended) and 1.00034
   (differential), both at ss_cold, where the largest excess over VDD is
   about 0.5 mV (1.6205 V against 1.62 V, differential).

39 Power-down fault left without a figure
-----------------------------------------

The first ``signoff run signoff/lenkor.toml --only faults`` with the planted
fault ``iref_pull_up_left_out.patch`` failed that fault: "no item of
spec:off_current went from pass to fail". On the patched copy the ``off``
bench read 1.81, 1.74 and 1.93 uA at tt, ss_hot and ff_cold, but at
ss_cold it gave no figure: the current still moved from 1.139 uA over 9.9
to 10 us to 1.206 uA over 19.9 to 20 us.

Cause
   The off measure withheld its figure when the current moved by more than
   1% between those windows, and the sign-off counts a row without a value
   as an error, not as a caught fault. Without the pull-up the mirror's
   gate is held only by the 10 Mohm, and at ss_cold it is still settling
   at 20 us.

Fix
   The measure always gives the off current and its change, and the change
   has a row of its own, ``off_current_settled``, at most 1%, in both
   versions. A current still moving still fails the sign-off, and the
   fault is caught by ``off_current`` at every corner, 1.21 to 1.93 uA.
