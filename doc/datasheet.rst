.. ---------------------------------------------------------------------------
.. datasheet.rst  Lenkor 2.4 GHz cascode LNA datasheet
.. ---------------------------------------------------------------------------

Lenkor 2.4 GHz Cascode LNA in SKY130
====================================

1 Description
-------------

Lenkor is a low-noise amplifier for 2.40 to 2.48 GHz in the SKY130 process,
for the receive path of an industrial wireless sensor chip. It runs from 1.62
to 1.98 V over -40 to 105 C and draws about 10.4 mW at 1.8 V. It is
unconditionally stable from 0.1 to 40 GHz and matched on a package whose
ground pins each return to the board through 0.5 nH, and with up to 1 nH on
any one of them. A differential version of the same
merged-stack cascode is given in section 12.

The amplifier is a single-stage cascode with inductive source degeneration,
so Lg and Ls set the input match and the noise match together. The input
device M1 and the cascode device M2 are one stack of 128 series pairs of
nfet_01v8 fingers, 2.5/0.15 um each. Each M1 finger meets its M2 finger on an
uncontacted diffusion island of 2.5 x 0.21 um, which keeps the cascode node
near 3.6 fF a pair. The drain tank Ld is matched to 50 ohm by a capacitive
divider (Cser, Csh). A 20 uA reference is mirrored by a PMOS mirror into a
replica of 8 stack pairs, whose gate drives M1 through a 15 kohm res_high_po
feed, and the cascode gate sits on a res_high_po divider at three quarters of
VDD. The cascode gate's decoupling, the output match's shunt capacitor and
the supply bypass each return on a ground pin of their own, apart from the
substrate's pin ``vss``, and the decoupling is damped by 51 ohm in series.
In band the cascode gate is held to VDD by 2.7 pF of MIM, so the damping's
noise stays off the input gate, and ``vss`` is damped to ``vss_byp`` by
20 ohm of res_high_po, which closes the stack's bulk loop through the
substrate pin's down-bond.
The coils are lumped models with a Q of 12 and are not drawn. Everything
else is kit devices in the drawn core ``lna_core``.

The block diagram is given below.

::

                   VDD (package: 1 nH + 0.2 ohm)
                    |              |
                   Ld           20 pF bypass, 7.3 ohm damping -- vss_byp
                    |                                               |
   rfin --pad-- Lg -- Rg_est -- rfi -- Cblk --+-- vg        drn -- Cser --+-- rfout --pad-- 50 ohm
                                             |  (stack of 128 pairs)     |
                                  Rfeed 15 kohm    cascode gate vcas    Csh -- vss_out
                                             |               |
    iref <-- 20 uA sink       replica 8 pairs (vb)   divider 3/4 VDD to vss
                                                     2.7 pF to VDD
                                                     51 ohm + 4.5 pF -- vss_cas
                                       source -- src -- Ls -- board
                              vss (substrate, bulk) -- 20 ohm -- vss_byp

2 Ports
-------

The amplifier ``lna`` (``ip/lna.spice``) has the ports below. The drawn core
``lna_core`` has the same ground pins but ``vss_src``, and adds ``rfi``,
``src`` and ``drn`` for the coils and ``Rg_est``, which sit outside it.

======= ========= ==========================================================
Port    Direction Function
======= ========= ==========================================================
vdd     supply    1.62 to 1.98 V, through the bond wire
vss     ground    substrate, the stack's bulk, bias and divider, 20 ohm to vss_byp
vss_cas ground    return of the cascode gate's decoupling
vss_out ground    return of the output match's shunt capacitor
vss_byp ground    return of the supply bypass
vss_src ground    board end of the source coil Ls
iref    input     bias reference, a 20 uA sink to vss, switched off
                  with ``en``
en      input     enable, 1.8 V CMOS, high for on
rfin    input     RF input, 50 ohm, DC-blocked on chip
rfout   output    RF output into 50 ohm, DC-blocked on chip
rfi     core      gate side of Lg and Rg_est
src     core      source of the stack, to Ls
drn     core      drain of the stack, to Ld
======= ========= ==========================================================

3 Operating conditions
----------------------

The amplifier is specified over the conditions below. Noise figure is always
referred to a 50 ohm source held at 290 K.

================================= ============= ======= ============= ====
Condition                         Minimum       Typical Maximum       Unit
================================= ============= ======= ============= ====
Supply voltage                    1.62          1.80    1.98          V
Temperature                       -40           27      105           C
Band                              2.40                  2.48          GHz
Reference current, sunk at iref                 20                    uA
Voltage left at iref for the sink 0.356                               V
Source and load impedance                       50                    ohm
================================= ============= ======= ============= ====

The voltage at iref is the least of the four corners (ss_cold); it is
0.641 V at tt. The reference sink must work with 0.3 V across it.

Every testbench places the amplifier in the package of
``bench/package.spice``, given below. Node 0 of the benches is the board.
Each ground pin costs a pad and a down-bond, and no two of them may share
one, because a return shared with the substrate's pin makes the output
port active (design failures 16 and 17).

=================================== =============================================
Connection                          Model
=================================== =============================================
vdd to the supply                   1 nH in series with 0.2 ohm
vss, vss_cas, vss_out, vss_byp      each 0.2 nH in series with 0.05 ohm
Source coil Ls                      returned to the board on its own
Ports, pads, source and load        on the board
=================================== =============================================

The ground return of the four pins was swept by ``make ground_return`` on
the extraction of commit 3b02c11 (sp and noise benches at the four corners,
record in ``doc/ground_return.rst``), with every pin together at 0 to 1 nH
and with each pin alone at 0.5 and 1 nH and the others at 0.2 nH. A return
holds where K stays above 1 and abs(Delta) below 1 from 0.1 to 40 GHz, S11
stays at or below -8 dB and S21 at or above 12 dB in band. The following
table gives, for each pin alone and for every pin together, the largest
return that holds at every corner, with the least K and the worst S11 and
S21 there.

======= =================== =============== ================= ================ =========================
Pins    Largest return (nH) K to 40 GHz     S11 (dB)          S21 (dB)         Next return
======= =================== =============== ================= ================ =========================
vss     1                   1.559 (ff_cold) -10.66 (ff_cold)  13.81 (ss_hot)   none run
vss_cas 1                   1.130 (ss_hot)  -13.51 (ff_cold)  13.72 (ss_hot)   none run
vss_out 1                   1.630 (ff_cold) -13.88 (ff_cold)  13.74 (ss_hot)   none run
vss_byp 1                   1.514 (ff_cold) -12.91 (ff_cold)  14.07 (ss_hot)   none run
all     0.5                 1.105 (ff_cold) -10.70 (ff_cold)  14.24 (ss_hot)   1 nH: S11 -7.91 (ff_cold)
======= =================== =============== ================= ================ =========================

With every pin at 1 nH, K stays above 1 at every corner and only S11 at
ff_cold misses. The rows of section 4 hold 0.5 nH on ``vss`` alone, on
``vss_byp`` alone and on every pin at every corner. Before the substrate
link and the cascode gate's hold, ``vss`` alone at 0.5 nH gave K of -0.31
at ff_cold, ``vss_byp`` alone 0.58 and every pin -0.67 (drawing of
1cc588b, design failures 32 to 34).

A scratch copy of the ``sp`` bench swept to 60 GHz was run once outside CI
on the extraction of commit 0ef6a1d at the four corners. K stays above 1 to
60 GHz: 1.199 or more at 0.2 nH a pin, 1.177 or more with ``vss`` or
``vss_byp`` alone at 0.5 nH and 1.028 or more with every pin at 0.5 nH, each
least at 60 GHz, where both ports become nearly lossless.

The corners below are those of the sign-off. Mismatch is drawn at tt over
20 fixed-seed samples.

======= ======= ======= =============== ========= ==========
Corner  Process VDD (V) Temperature (C) Resistors Capacitors
======= ======= ======= =============== ========= ==========
tt      tt      1.80    27              typical   typical
ss_hot  ss      1.62    105             high      high
ss_cold ss      1.62    -40             high      high
ff_cold ff      1.98    -40             low       low
======= ======= ======= =============== ========= ==========

4 Performance
-------------

Every figure in this section comes from the CI run's ``signoff run
signoff/lenkor.toml`` (section 11). Figures marked extracted were simulated
on the extracted netlist of the drawn core (capacitance only) with the coils,
Rg_est and pads around it, inside the package of section 3. Figures marked schematic were
simulated on the core's schematic in the same run. The model's figures are
in section 8.

The following table gives each figure at each corner with the
specification's limit. Rows marked own are the project's.

================================ ============ ========= ======= ======= ======= ======= ================ ====
Figure                           Bench        Source    tt      ss_hot  ss_cold ff_cold Limit            Unit
================================ ============ ========= ======= ======= ======= ======= ================ ====
Noise figure, band maximum       noise        extracted 1.682   2.263   1.358   1.224   4.0 (3.0 at tt)  dB
Noise figure at tt (own)         noise        extracted 1.682                           1.80             dB
Noise figure at 2.44 GHz         noise        extracted 1.677   2.258   1.356   1.221                    dB
Cascode noise share, 2.48 GHz    noise        extracted 4.33    5.54    4.19    3.59    10               %
S21, band minimum                sp           extracted 14.49   13.71   14.77   15.11   12               dB
S11, band maximum                sp           extracted -14.58  -15.09  -17.74  -13.63  -8 (-10 stretch) dB
S12, band maximum                sp           extracted -29.88  -29.50  -29.91  -30.37                   dB
Rollett K, 0.1 to 10 GHz, least  sp           extracted 2.029   2.191   2.093   1.840   above 1
abs(Delta), 0.1 to 10 GHz, most  sp           extracted 0.9945  0.9949  0.9946  0.9940  below 1
Rollett K, 0.1 to 40 GHz, least  sp           extracted 1.700   1.768   1.763   1.629   above 1 (own)
abs(Delta), 0.1 to 40 GHz, most  sp           extracted 0.9945  0.9949  0.9946  0.9940  below 1 (own)
K to 40 GHz, vss at 0.5 nH       sp           extracted 1.649   1.725   1.713   1.574   above 1 (own)
S11, vss at 0.5 nH               sp           extracted -12.93  -13.39  -15.32  -12.06  -8 (own)         dB
S21, vss at 0.5 nH               sp           extracted 14.64   13.85   14.94   15.28   12 (own)         dB
K to 40 GHz, vss_byp at 0.5 nH   sp           extracted 1.602   1.669   1.660   1.533   above 1 (own)
S11, vss_byp at 0.5 nH           sp           extracted -13.92  -14.66  -17.10  -12.83  -8 (own)         dB
S21, vss_byp at 0.5 nH           sp           extracted 15.03   14.14   15.15   15.75   12 (own)         dB
K to 40 GHz, every pin 0.5 nH    sp           extracted 1.106   1.106   1.111   1.106   above 1 (own)
S11, every pin at 0.5 nH         sp           extracted -11.88  -12.77  -14.46  -10.67  -8 (own)         dB
S21, every pin at 0.5 nH         sp           extracted 15.18   14.22   15.24   15.96   12 (own)         dB
Drain to source wiring           sp           extracted 22.17   22.17   22.17   22.17   25 (own)         fF
Gate bus to AC grounds           sp           extracted 85.05   85.05   85.05   85.05   100 (own)        fF
Gain of a -40 dBm tone           tran         extracted 14.56   13.73   14.79   15.22   12               dB
M1 drain-source voltage          bias         extracted 0.496   0.360   0.310   0.641   0.25 (own)       V
Replica drain-source voltage     bias         extracted 0.449   0.329   0.283   0.573                    V
Voltage left at iref             bias         extracted 0.641   0.556   0.356   0.743   0.3 (own)        V
Cascode node per pair            cascode_node extracted 3.67    4.02    4.10    3.36    2.7 to 4.5 (own) fF
Cascode node per pair            cascode_node schematic 3.57    3.94    4.01    3.24                     fF
================================ ============ ========= ======= ======= ======= ======= ================ ====

The cascode noise share is the part of the amplifier's own output noise (source
and load resistors noiseless) that comes from the 128 cascode fingers. The
tran and bias benches power the amplifier up and wait 600 ns. The drift of
vg over the last 50 ns is 0.59 mV or less and that of vcas below 5 uV at
every corner, under the 1 mV that the benches allow. The sp bench sweeps
0.1 to 40 GHz in 10 MHz steps. Up to 10 GHz K is least near 0.8 GHz, and
from 0.1 to 40 GHz it is least at 40 GHz, the sweep's end, where both ports
become nearly lossless. The rows at 0.5 nH run the same bench with one
parameter of ``bench/package.spice`` raised (``return_vss``,
``return_byp`` or ``ground_return``). The gate bus is vg's capacitance to
vss, the other ground pins, vdd, vcas and the replica's gate, all AC grounds
in band.

The S-parameters at the four corners are plotted below (``sp`` bench,
extracted core).

.. image:: plots/s_parameters.png
   :alt: S21, S11 and S22 from 0.1 to 10 GHz at the four corners

The S-parameter plot stops at 10 GHz so that the band stays readable.

The noise figure in band is plotted below (``noise`` bench, extracted core).

.. image:: plots/noise_figure.png
   :alt: Noise figure from 2.40 to 2.48 GHz at the four corners

K and abs(Delta) are plotted below from 0.1 to 40 GHz (``sp`` bench,
extracted core, package of section 3). The dashed line marks the 10 GHz end
of the specification's rows, and the project's own rows hold the whole
sweep.

.. image:: plots/stability.png
   :alt: Rollett K and abs(Delta) from 0.1 to 40 GHz at the four corners

5 Crossings
-----------

The crossings of the ranges (fast and hot at 1.62 V, slow transistors with
low passives, fast with high passives, and the skewed processes) were run
once on the extracted core in the package by ``make crossings`` on commit
52125a5, outside CI. The record is ``doc/crossings.rst``. Every binding row
is met there, the rows at 0.5 nH and the stretch row of S11 included, and the
worst figures are given below. The row of 1.80 dB at tt is printed there but
binds only at tt.

=============================== ======== ============ =========== ====
Figure                          Worst    Crossing     Limit       Unit
=============================== ======== ============ =========== ====
Noise figure, band maximum      2.244    ss_hot_low   4.0         dB
S21, band minimum               13.41    ss_hot_low   12          dB
S11, band maximum               -11.64   ss_hot_low   -8 (-10)    dB
Rollett K, 0.1 to 40 GHz, least 1.568    ss_hot_low   above 1
K to 40 GHz, every pin 0.5 nH   1.084    ss_hot_low   above 1
S11, every pin at 0.5 nH        -9.61    ss_hot_low   -8          dB
M1 drain-source voltage         0.354    fs_hot       0.25 (own)  V
Voltage left at iref            0.556    ss_hot_low   0.3 (own)   V
=============================== ======== ============ =========== ====

The ``model`` bench was also run once at each crossing (``signoff sim -j 5
--out build/crossings_model crossings/lenkor_crossings.toml model --corner``
with the five crossings, outside CI, on commit 0ef6a1d). The model's noise
figure stays within 0.0065 dB of the transistors' (fs_hot), and the model's
K to 10 GHz is 1.75 or more (ff_cold_high).

6 Mismatch
----------

The power row runs 20 fixed-seed mismatch samples at tt on the extracted core
(``power`` bench). Mismatch acts through the PMOS mirror and the replica, so
it moves the stack's current. The spread is given below.

======================== ====== ====
Figure                   Value  Unit
======================== ====== ====
Least of 20 samples      9.743  mW
Mean                     10.39  mW
Greatest of 20 samples   11.10  mW
Standard deviation       0.335  mW
Specification, every one 12     mW
======================== ====== ====

The standard deviation (of the sample) is 3.2% of the mean, as the architecture's budget
expected.

7 Compression
-------------

The input 1 dB compression point at 2.44 GHz and tt is -9.44 dBm on the
extracted core in the package, well above the -22 dBm stretch row. It comes
from a transient tone swept in level in one run, recorded with its netlist
and every step by ``make p1db`` (commit 0ef6a1d) in ``doc/p1db.rst``. CI
runs the same bench as a stretch row and reads -9.44 dBm as well. The curve is plotted below.

.. image:: plots/compression.png
   :alt: Transducer gain against available input power at tt

8 Model against the transistors
-------------------------------

``lenkor/model.py`` is a small-signal noise model of the amplifier in numpy
and scikit-rf. It is the ``model`` bench of the sign-off, which runs once at
each corner on the netlist of that run. It builds the amplifier's nodal
admittance matrix from the following parts, each taken from a simulation at
the same corner.

- One M1 finger and one M2 finger, each from a single-device bench of
  nfet_01v8 at the finger's size and at the bias that the amplifier's own
  operating point gives it, so at the pair's current density. An AC run
  drives each terminal in turn and gives the finger's conductance and
  capacitance matrices (gm, gds, Cgs, Cgd, Cdb and the rest). A noise run
  reads the kit's generators apart: the channel and flicker generators act
  between drain and source, and the source-resistance generator, which the
  kit's noise model (tnoimod 1) enlarges by part of the channel noise, acts
  in series with the source.
- The cascode node from the islands of the run's own netlist. Each island's
  area and outer perimeter are summed over both of its terminals, and the
  mean island is split over the two fingers. The model fails unless every
  one of the 136 islands carries its area.
- Every other element of the netlist: pads, Lg, Rg_est, Cblk, Rfeed, Cvb,
  Ls, Ld, Cser, Csh, the bypass and its damping, the cascode divider, its
  decoupling and damping and its hold capacitor to vdd, the substrate link
  to vss_byp, the bond wire, the down-bonds of vss_cas,
  vss_out and vss_byp, and every extracted wiring capacitor. Plain
  values are read from the amplifier run, and each kit passive is simulated
  alone. Every resistor and coil loss makes noise at the corner's
  temperature, and the coils keep the Q that the netlist gives them (12).
- The replica's 8 pairs take the stack's finger model, since they run at its
  current density and M1's drain voltage.

The PMOS mirror and the kit's body-resistance generators are left out. The
body generators give under 0.1% of a finger's drain noise. The substrate's
pin vss is taken as AC ground, because the fingers' bulk is taken there.

The model's noise figure is compared at 2.44 GHz with the transistors'
``.noise`` of the same netlist at the same corner. The following table gives
the model's figures at each corner (``model`` bench, extracted core). The
agreement row judges the absolute difference. The signed difference is
printed as ``nf_model_offset_db``.

================================ ======== ======== ======== ======== ========= ====
Figure                           tt       ss_hot   ss_cold  ff_cold  Limit     Unit
================================ ======== ======== ======== ======== ========= ====
Model noise figure, 2.44 GHz     1.673    2.250    1.351    1.219    4.0 (own) dB
Transistors' noise figure        1.677    2.258    1.356    1.221              dB
Absolute difference              0.0045   0.0083   0.0056   0.0020   0.3       dB
Signed difference                -0.0045  -0.0083  -0.0056  -0.0020            dB
Model K, least, 0.1 to 10 GHz    2.001    2.167    2.068    1.806
Model abs(Delta), most           0.9943   0.9947   0.9943   0.9938
Cascode-node capacitance         456      501      505      417                fF
Stack gm at 2.44 GHz             61.2     51.7     64.9     72.6               mS
Gamma of an M1 finger            1.49     1.72     1.49     1.19
Flicker part of M1's drain noise 9.0      4.9      10.3     18.7               %
dNF/dQ of Lg                     -0.064   -0.074   -0.053   -0.052             dB
dNF/dQ of Ls                     -0.0025  -0.0030  -0.0021  -0.0020            dB
dNF/dQ of Ld                     -0.0016  -0.0022  -0.0012  -0.0012            dB
================================ ======== ======== ======== ======== ========= ====

The model's K lies 0.02 to 0.03 below the ``sp`` bench's (section 4), on
the safe side. Its fingers' admittance is taken at 2.44 GHz and extended as
G + jwC, and its substrate pin is AC ground. Its cascode-node capacitance is
the node's whole capacitance to AC ground, 3.56 fF a pair at tt against
3.67 fF from the current injected in the ``cascode_node`` bench. The Q sensitivities are per unit of Q at Q = 12. Lg
dominates, because its loss is in series with the source, and Ls and Ld move
the noise figure by less than 0.003 dB per unit. The noise figure against
each coil's Q is plotted below (``model`` bench, extracted core, one coil
swept while the others stay at Q = 12).

.. image:: plots/coil_q.png
   :alt: Model noise figure at 2.44 GHz against the Q of Lg, Ls and Ld

The model also writes its noise figure, K and abs(Delta) from 0.1 to 10 GHz
into ``model_sweep.csv`` in its run folder. The tests of ``tests/test_model.py``
hold it to known answers: Lg at Q = 12 in front of a noiseless, very strong
device reads 0.817 dB (10 log(1 + R/50)) at 290 K and 1.038 dB at 378 K, a
matched 6 dB pad reads 6.02 dB, K of two hand-computed two-ports is read in
both port orders, and a model 0.6 dB low or 0.6 dB high fails the row.

9 Layout
--------

The core is drawn by ``layout/lna_core.tcl`` in Magic. The stack and replica
are painted directly, with uncontacted islands, and the resistors, MIM
capacitors and PMOS mirror come from Magic's device generators for the kit.
It is clean in the kit's KLayout DRC deck and in Magic's full rules, and LVS
matches 327 devices and 11 ports
(``signoff run signoff/lna_core.toml --only drc,lvs``). Its size is given below.

============== ======== ====
Figure         Value    Unit
============== ======== ====
Width          323.5    um
Height         162.5    um
Area (signoff) 52,569   um2
============== ======== ====

Most of the area is MIM capacitance (Cblk, Cvb, Cdec, the hold capacitor,
Cser, Csh and the 20 pF bypass). The ground pins leave on their own metal: vss and vdd on the
metal5 bars along the bottom edge, vss_cas on a metal3 strap below Cdec,
vss_out on a metal5 strap beside rfo near the top edge, and vss_byp on a
metal3 bar under the bypass's damping. The damping units' guard rings are
substrate taps, so vss_byp leaves them on metal2 and never touches their
metal1.

The stack's contact strips climb only at their own end of each row, the
sources to metal3 lanes over the vg bus and the drains to metal4 lanes over
the cascode bus, and rows 2 and 3 are turned so that like ends face each
other. All source lanes leave to the left and all drain lanes to the right.
As in the differential core, each strip's metal1 stops 0.80 um short of the
end where the other net climbs. The G2 bars, their contacts and the metal2
cascode bus are drawn at each row's drain end only, and the vg bus there is
0.30 um wide and 0.44 um from the G2 pads. The substrate link (five
res_high_po units, 20 ohm from vss to vss_byp) lies under the vss_byp bar,
and its vss side climbs to the vss bar on metal5. The hold capacitor (two
26 x 26 um MIM units, 2.7 pF from vcas to vdd) sits on top of Cdec's column.
Its bottom plates take vcas on metal3 from the divider, and its top plates
reach the bypass's vdd bar on metal5, clear of Magic's bottom-plate strip
(design failure 36).

The sp bench prints the stack's wiring from the extracted netlist that it
simulates. The following table compares the drawing of 1cc588b with the
redrawn stack before the hold capacitor (``signoff sim signoff/lenkor.toml
sp --corner tt`` and the same for ``noise``, run once on each extraction,
both with Ls 0.55 nH and Lg 8.1 nH) and with this core in the CI run of
section 4. The gate bus is vg's capacitance to vss, the other ground pins,
vdd, vcas and the replica's gate.

=============================== ======= ======= ========= ====
Figure of the extraction        1cc588b Redrawn This core Unit
=============================== ======= ======= ========= ====
Drain to source (drn, src)      33.9    22.2    22.2      fF
Gate bus to AC grounds          117.2   85.1    85.1      fF
vg to vcas                      68.2    31.7    31.7      fF
vg to vss                       45.7    50.2    50.2      fF
Noise figure at tt              1.955   1.822   1.682     dB
=============================== ======= ======= ========= ====

The vg to vcas coupling of the drawing of 1cc588b was split by extracting one
row of 32 pairs, drawn by the stack painter, in four variants with the
sign-off's Magic set-up (poly fingers alone, fingers and bars, the row
without its cascode bus, the whole row), each run once. The part outside
the rows is what the core's extraction holds beyond four rows. The
following table gives the split for 128 pairs.

=================================================== ====== ====
Part of vg to vcas, drawing of 1cc588b              Value  Unit
=================================================== ====== ====
G1 and G2 fingers across the islands                2.9    fF
Poly bars at the finger ends                        11.9   fF
Bar contacts, pads and vg bus beside the G2 pads    28.0   fF
Metal2 cascode bus over the row ends                20.2   fF
Straps and routes outside the rows                  5.1    fF
Total                                               68.2   fF
=================================================== ====== ====

The drawn core is shown below (``make picture``).

.. image:: lna_core_layout.png
   :alt: Drawn core of the amplifier

10 Planted faults
-----------------

Each fault below is a patch applied by the sign-off to a copy of the project,
and must turn a passing row or check into a failing one. The patches are in
``tests/cases/faults/`` and their first lines say that they are deliberate
test bugs.

==================================== ======================== ================== ===================
Fault                                File patched             Configuration      Fails
==================================== ======================== ================== ===================
Ls written as 5 nH for 0.5 nH        ip/lna_coils.spice       lenkor.toml        row s11
Rg_est left at one finger's value    ip/lna_coils.spice       lenkor.toml        row nf_model
Cascode decoupling's damping shorted ip/lna_cas_bias.spice    lenkor.toml        row k_factor_40ghz
                                     layout/painters.tcl
G2 bar pads run on to the vg bus     layout/painters.tcl      lna_core.toml      check lvs
Centre tap decoupled to vss_byp      ip/lna_diff_core.spice   lenkor_diff.toml   row cm_rejection
Half n's vg lead painted unmirrored  layout/lna_diff_core.tcl lna_diff_core.toml check lvs
Half n's strips left untrimmed       layout/lna_diff_core.tcl lenkor_diff.toml   row ab_capacitance
iref pull-up left out                ip/lna_bias.spice        lenkor.toml        row off_current
                                     layout/lna_core.tcl
==================================== ======================== ================== ===================

The second fault moves the model. With Rg_est at one finger's 163 ohm, the
model reads 8.55 dB at tt against the transistors' 8.56 dB, both far above
the 4.0 dB of the model's row. These two figures come from ``signoff sim
signoff/lenkor.toml model --corner tt`` on a patched copy, run once while
the fault was written. The third runs the vcas line on into the top plates
of Cdec in both the schematic and the drawing, so LVS still matches and the
damping resistors are shorted. On a patched copy of the stack's redraw
before the hold capacitor (``signoff sim signoff/lenkor.toml sp --corner
tt``, run once) K to 40 GHz fell to -7.62 at tt. The hold capacitor to vdd
damps part of that mode, and on a patched copy of this core (``signoff sim
signoff/lenkor.toml sp`` at the four corners, run once) K to 40 GHz is 0.858
at ss_hot and 0.853 at ss_cold, while tt (1.116) and ff_cold (1.126) hold, so
the row still fails at two corners.

11 Runs
-------

The figures of sections 4, 6, 7, 8, 9, 12.2 and 12.5 come from one CI run,
``bash .ci/run`` on a clean clone of commit 3aaad55 (1242 s, empty HOME),
which runs ``signoff run`` on ``signoff/lenkor.toml``,
``signoff/lna_core.toml``, ``signoff/lenkor_diff.toml`` and
``signoff/lna_diff_core.toml``. Both cores' configurations ended with
SIGNOFF PASS, and both amplifiers' with SIGNOFF OPEN: each misses only the
row ``mode_change_stress``, which stands in ``signoff/pending`` with its
best figure (section 13.2). The plots were drawn by ``make plots``
(``lenkor/plots.py``) from that run's ``signoff/lenkor.toml`` folder. The
clean-clone CI run of commit 1bda514 (1527 s), with the same design and
measures that share their tone fit and readers, ended the same way and
gave the same value for every figure of both amplifiers.
Section 5 comes from ``make crossings``, section 7's record from ``make
p1db``, the ground-return tables of section 3 from ``make ground_return``,
section 12's records from ``make sizing``, ``make common_mode_return`` and
``make p1db_diff``, and section 14 from ``make iip3``, all run outside CI.
Section 13 comes from the same CI run, and section 15 from ``make views``
on commit 223367d, whose drawing is that of 3aaad55.

12 Differential version
-----------------------

12.1 Design
~~~~~~~~~~~

The differential amplifier ``lna_diff`` (``ip/lna_diff.spice``) is two
halves of the merged-stack cascode, each a stack of 96 pairs of the same pair
cell (``lna_half_stack``), with one PMOS mirror and 8-pair replica
(``lna_diff_bias``, 10.5 times the 20 uA reference into the replica) and the
single-ended cascode divider shared by both. Each half has its own gate feed,
Cblk, output match and drain snubber, and each half's stack runs at 2.52 mA.
The halves' source coils meet at ``vss_src``, and their drain coils at the
centre tap ``ctap``. The core ``lna_diff_core`` holds every kit device, and
the coils (Lg 10.8 nH, Ls 0.7 nH, Ld 5.5 nH a half, Q of 12) and each half's
Rg_est sit outside it. The core is drawn (section 12.5), and every
differential bench now simulates its extraction.

In the differential mode the supply, ``ctap``, ``vcas``, ``vb``, ``vss_src``
and every ground pin are virtual grounds. In the common mode each of them
carries both halves' currents. The common-mode stabiliser, 60 ohm in
parallel with 1.2 pF from the supply to ``ctap``, collapses the common-mode
tank in band and keeps the common mode stable with up to 1 nH on each pin.
Its 0.33 V drop leaves M2 0.95 V of drain-source voltage at ss_cold (a copy of
the ``power_diff`` bench that also saves the drain, run once outside CI on
the schematic). Each drain's snubber (508 ohm
and 27 fF to the supply) holds Kdd above 1 from 10 to 20 GHz, where the
drain-source wiring would make the drains slightly active (design failures
21 and 22).

The ports of ``lna_diff`` are given below. The core adds ``inp``, ``inn``,
``srcp``, ``srcn``, ``drnp``, ``drnn`` and ``ctap`` for the coils, and its
outputs ``outp`` and ``outn`` are ``rfoutp`` and ``rfoutn``.

=============== ========= ===================================================
Port            Direction Function
=============== ========= ===================================================
vdd             supply    1.62 to 1.98 V, through the bond wire
vss             ground    substrate, both stacks' bulk, bias and divider
vss_cas         ground    return of the cascode gate's decoupling
vss_out         ground    return of both halves' Csh
vss_byp         ground    return of the supply bypass
vss_src         ground    source coils' centre, its own down-bond
iref            input     bias reference, a 20 uA sink to vss, switched off
                          with ``en``
en              input     enable, 1.8 V CMOS, high for on
rfinp, rfinn    input     RF input, 100 ohm differential, DC-blocked on chip
rfoutp, rfoutn  output    RF output into 50 ohm a side, DC-blocked on chip
=============== ========= ===================================================

The pair count and half current come from ``make sizing``
(``doc/sizing.rst``), which sweeps one half in the differential mode at
ss_hot from 64 to 128 pairs and 2.50 to 3.00 mA. 96 pairs at 2.50 mA meets
its bars (noise figure 3.0 dB or less and available gain 14 dB or more at
ss_hot, 10.5 mW or less for the whole core at tt) with 2.66 dB and 18.1 dB,
about 1 dB more gain than 112 pairs at the same current.

12.2 Performance
~~~~~~~~~~~~~~~~

Every figure below is simulated on the extracted layout of
``lna_diff_core`` (section 12.5, capacitance only), inside the package of
section 3 with ``vss_src`` on a down-bond of its own. The figures come from
the CI run of commit 3aaad55 (section 11).
The benches' balun is two E sources of plus and minus 0.5 of the EMF, each
through 50 ohm (noiseless in the noise bench), so the noise figure is
referred to a 100 ohm differential source at 290 K and the tone of -40 dBm
is 8.944 mV peak of differential EMF. The mixed-mode figures come from the
four-port's S-parameters by scikit-rf, with 100 ohm differential and 25 ohm
common-mode references. Rows marked own are the project's.

=================================== ========== ======= ======= ======= ======= ================ ====
Figure                              Bench      tt      ss_hot  ss_cold ff_cold Limit            Unit
=================================== ========== ======= ======= ======= ======= ================ ====
Noise figure, band maximum          noise_diff 2.020   2.683   1.661   1.486   4.0 (3.0 at tt)  dB
Cascode noise share, 2.48 GHz       noise_diff 6.60    8.71    6.16    5.07    10               %
Sdd21, band minimum                 sp_diff    16.79   15.07   16.22   18.31   12               dB
Sdd11, band maximum                 sp_diff    -16.36  -17.81  -16.85  -14.98  -8 (-10 stretch) dB
Sdd22, band maximum                 sp_diff    -7.13   -4.89   -5.07   -11.00                   dB
Sdd12, band maximum                 sp_diff    -32.70  -33.67  -34.10  -32.13                   dB
Scc21, band maximum                 sp_diff    4.28    2.83    3.98    5.86                     dB
Scc22, band maximum                 sp_diff    -2.40   -2.37   -2.38   -2.53                    dB
Sdd21 over Scc21, band minimum      sp_diff    12.68   12.37   12.37   12.62   10 (own)         dB
Sdc21, band maximum                 sp_diff    -106.7  -108.0  -107.1  -105.7                   dB
Scd21, band maximum                 sp_diff    -120.5  -121.7  -121.0  -119.0                   dB
Sdd21 over Sdc21 and Scd21, least   sp_diff    124.0   123.7   124.0   124.3   40 (own)         dB
Kdd, 0.1 to 10 GHz, least           sp_diff    2.589   2.989   2.798   2.280   above 1
abs(Delta_dd), 0.1 to 10 GHz, most  sp_diff    0.9944  0.9949  0.9946  0.9937  below 1
Kdd, 0.1 to 40 GHz, least           sp_diff    2.589   2.989   2.798   2.280   above 1 (own)
abs(Delta_dd), 0.1 to 40 GHz, most  sp_diff    0.9991  0.9993  0.9992  0.9990  below 1 (own)
Kcc, 0.1 to 10 GHz, least           sp_diff    3.001   2.900   2.772   2.848   above 1
abs(Delta_cc), 0.1 to 40 GHz, most  sp_diff    0.9904  0.9890  0.9889  0.9912  below 1 (own)
Kcc, 0.1 to 40 GHz, least           sp_diff    1.561   1.587   1.591   1.533   above 1 (own)
Gain of a -40 dBm tone              tran_diff  17.10   15.43   16.58   18.55   12               dB
H2 of the differential output       tran_diff  -132.6  -115.3  -117.2  -149.6                   dBc
H2 of one output                    tran_diff  -59.6   -61.0   -61.6   -57.4                    dBc
M1 drain-source voltage, lower half bias_diff  0.516   0.385   0.327   0.657   0.25 (own)       V
Replica drain-source voltage        bias_diff  0.479   0.364   0.310   0.597                    V
Voltage left at iref                bias_diff  0.641   0.556   0.356   0.743   0.3 (own)        V
Model against transistors, NF       model_diff 0.0018  0.0026  0.0020  0.0011  0.3              dB
=================================== ========== ======= ======= ======= ======= ================ ====

Sdd22 is not matched, since the output match was set for gain, so a load
other than 50 ohm a side moves the gain. The abs(Delta_cc) to 10 GHz equals
the figure to 40 GHz at every corner, and Kdd is least below 10 GHz. The
mode conversion of the drawn core is more than 80 dB beyond its row,
because the halves are mirror images (section 12.5). H2 of the
differential output cancels for the same reason. The drift of vgp and vgn
over the last 50 ns before the tone is 0.47 mV or less, under the 1 mV that
the benches allow.

The following table gives the figures over 20 fixed-seed mismatch samples at
tt (``power_diff`` and ``balance`` benches) on the extraction. The balance
is the greatest over the band in each sample.

============================================ ======= ======= ======= ====== ========= ====
Figure                                       Least   Mean    Most    Sigma  Limit     Unit
============================================ ======= ======= ======= ====== ========= ====
Supply power                                 8.716   9.474   10.410  0.453  12        mW
Gain between the outputs                     0.0003  0.0110  0.0430  0.0097 0.3 (own) dB
Phase between the outputs, from 180 degrees  0.001   0.028   0.112   0.029  3 (own)   deg
============================================ ======= ======= ======= ====== ========= ====

The input 1 dB compression point at 2.44 GHz and tt is -11.44 dBm of power
available from 100 ohm in the same run (``p1db_diff`` bench). The sweep
recorded by ``make p1db_diff`` in ``doc/p1db_diff.rst`` simulates the
extracted core and gives the same -11.44 dBm with 17.10 dB of small-signal
gain (the schematic before the core was drawn gave -11.46 dBm and
17.12 dB). It lies about 1 dB below the single-ended figure,
because each half runs at half the single-ended stack's current into a
tank of twice the impedance, so the output compresses first.

The model's differential half circuit (``lenkor/model_diff.py``, bench
``model_diff``) folds the run's netlist into half p with every net that
both halves share on ground and half the 100 ohm source. An element
between a net of half p and its image in half n doubles to ground, and one
between a net of half p and the image of another couples the two half
nodes with the sign reversed. Its noise figure at 2.44 GHz is within
0.003 dB of the extracted transistors' at every corner (2.002 dB against
2.004 dB at tt), against the 0.3 dB of the ``model_nf`` row.

12.3 Stability on the ground return
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ground pin and the source coils' centre return to the board through a
down-bond of the package. ``make common_mode_return`` runs the four-port
bench ``sp_diff`` on the extracted core at the four corners with every pin
at 0 to 1 nH, and with one pin at 0.5 and 1 nH and the others at 0.2 nH
(``doc/common_mode_return.rst``, run outside CI on commit 7f8c5c4). The
following table gives Kcc from 0.1 to 40 GHz with every pin on the same
return.

=========== ======= ======= ======= =======
Return (nH) tt      ss_hot  ss_cold ff_cold
=========== ======= ======= ======= =======
0           2.537   2.472   2.329   2.330
0.2         1.562   1.587   1.591   1.534
0.3         1.267   1.283   1.283   1.250
0.5         1.096   1.099   1.100   1.093
1           1.026   1.026   1.027   1.027
=========== ======= ======= ======= =======

The following table gives the least Kcc from 0.1 to 40 GHz over the four
corners with one pin's return raised alone.

======= ================ ================
Pin     0.5 nH           1 nH
======= ================ ================
vss     1.474 (ff_cold)  1.457 (ff_cold)
vss_cas 1.242 (ss_hot)   1.185 (ss_hot)
vss_out 1.534 (ff_cold)  1.534 (ff_cold)
vss_byp 1.411 (ff_cold)  1.386 (ff_cold)
vss_src 1.525 (ff_cold)  1.520 (ff_cold)
======= ================ ================

Every pin alone and every pin together hold to 1 nH, the largest return
run, at the four corners, with abs(Delta) of both modes below 1. The
largest return that holds at every corner is therefore at least 1 nH on
each pin alone and on every pin together. Kdd does not move with the return, because every pin is a
virtual ground in the differential mode. The core's damped path of 20 ohm
from ``vss`` to ``vss_byp`` is what lets ``vss`` hold alone. Without it,
0.5 nH on ``vss`` gave Kcc of 0.49 at ff_cold on the schematic (design
failure 24). Rows of the project's own hold Kdd and Kcc above 1 and
abs(Delta) of both modes below 1 from 0.1 to 40 GHz with 0.5 nH on ``vss``
alone and on every pin, at every corner, in CI. A second down-bond on
``vss`` is not needed.

12.4 Planted faults
~~~~~~~~~~~~~~~~~~~

Three faults are planted in the differential version, each as a patch on a
copy of the project. The following table gives them and what caught them.

============================== ===================== ============================================
Patch                          Configuration, check  Caught by
============================== ===================== ============================================
centre_tap_decoupled.patch     lenkor_diff, spec     ``cm_rejection``, 2.28 dB at tt against 10
strip_trim_one_half.patch      lenkor_diff, spec     ``ab_capacitance``, 8.89 at every corner
vg_lead_unmirrored.patch       lna_diff_core, lvs    LVS, half n's gate cut off from its feed
============================== ===================== ============================================

The first decouples the centre tap to ``vss_byp`` with 7.2 pF where the
drain coils meet it, as if it were a supply node, which shorts the
stabiliser in band. The second draws half n's rows without the strip trim,
so LVS still matches while half n's drain-source coupling rises to
25.63 fF. ``sp_diff`` on that copy at tt gave 49.0 dB of mode conversion,
still above its 40 dB, so the A against B row is what catches a one-sided
slip of this size. The third paints half n's vg lead in half p's place.
The figures of the first come from ``signoff sim signoff/lenkor_diff.toml
sp_diff --corner tt`` on a patched copy, and those of the second from
``signoff run signoff/lenkor_diff.toml --only faults``, each run once while
the fault was written. Nothing of the differential version is open.

12.5 Drawn core
~~~~~~~~~~~~~~~

The differential core is drawn by ``layout/lna_diff_core.tcl`` with the
painting procedures of ``layout/painters.tcl``, which the single-ended core
uses as well. Half p is drawn on the left and half n is its mirror image
about the vertical centre line, with the 8-pair replica on that line, so
each net of one half meets the same wiring as its image in the other. Each
half's stack is 4 rows of 12 two-pair units. The sources climb to metal3
lanes at one end of each row and leave on the half's outer side, and the
drains climb to metal4 lanes at the other end and are collected on a
metal4 strap on the inner side and a bar along the array's top edge. Each
contact strip's metal1 is cut back by 0.8 um at the end where the other
net climbs (the strip trim), away from that net's landings. The gate strap
of each half runs on metal1 on the outer side, away from vcas and the
source lanes. The substrate's pin is damped to ``vss_byp`` by five
res_high_po units of 5.73 by 0.51 um beside the bypass damping. The core
measures 71,497 um2 by signoff's area figure.

The core is clean in the kit's DRC deck and LVS matches. ``signoff run
signoff/lna_diff_core.toml`` ends with SIGNOFF PASS, its noise figure row
reading 1.49 to 2.68 dB over the four corners on the extraction (CI run
of commit 3aaad55, section 11).

The following table gives the extracted wiring capacitance between the
nets of half p and their images in half n, read by
``lenkor.netlist.core_capacitances`` from the netlist of the ``sp_diff``
run at tt of section 12.2. Nets that no label names (the islands of the
stacks, the divider's joints) are pooled as unlabelled. The row
``ab_capacitance`` allows 2% of the larger value or 1 fF, and its worst
pair reads 0.00027 of that allowance (inp to vdd against inn to vdd).

=================== ======== ======== ==========
Net pair of half p  Half p   Half n   Difference
=================== ======== ======== ==========
inp to vgp          133.880  133.880  0.000
vgp to vcas         51.940   51.940   0.000
outp to vss_out     45.637   45.637   0.000
drnp to outp        41.801   41.801   0.000
vgp to vss          29.559   29.559   0.000
inp to vss          28.326   28.326   0.000
srcp to vcas        18.624   18.624   0.000
drnp to srcp        16.733   16.733   0.000
drnp to vcas        14.087   14.087   0.000
srcp to vgp         11.225   11.225   0.000
outp to vss         10.805   10.805   0.000
drnp to vss         4.876    4.876    0.000
srcp to vss         4.825    4.825    0.000
drnp to vgp         3.887    3.887    0.000
srcp to unlabelled  3.316    3.316    0.000
drnp to unlabelled  2.956    2.956    0.000
inp to vdd          2.529    2.529    0.000
=================== ======== ======== ==========

All values are in fF. Each half's drain-source coupling is 16.73 fF against
the 25 fF row (``drain_source_coupling``) that the drain snubbers were sized
for. Each half's gate net couples 82.5 fF to the AC grounds (51.9 fF to
vcas, 29.6 fF to vss and 1.0 fF to vdd and vb), under the 100 fF budget of
the gate bus, and the noise figure at tt is 2.020 dB against the 2.041 dB of
the schematic with its estimated wire loads. The inp to vgp coupling lies
across Cblk's plates and adds to its 3.0 pF.

The single-ended core's hold capacitor from vcas to vdd was tried beside
this extraction (ideal capacitors of 3 and 5 pF reaching ``xcore.vcas`` in
a scratch copy of ``bench/amplifier_diff.spice``, ``signoff sim
signoff/lenkor_diff.toml noise_diff --corner tt``, run once). The noise
figure read 2.0202 dB with and without it, because the cascode damping's
noise is common mode here and leaves the differential output, so the
differential core keeps its drawing.

The picture below is drawn by ``make picture``.

.. image:: lna_diff_core_layout.png
   :alt: Drawn differential core

13 Power-down
-------------

13.1 Circuit
~~~~~~~~~~~~

Both versions are switched by one pin, ``en``, a 1.8 V CMOS input, high for
on. One inverter of two kit transistors in the core (``lna_enable``, a
pfet_01v8 of 2/0.15 um and an nfet_01v8 of 1/0.15 um) makes its complement
``enb`` for the one switch that needs it, so ``en`` draws no DC current.
With ``en`` low and the reference sink off, three switches open every DC
path of the amplifier from VDD:

====== ============================ ========================= ===============================================
Switch Device                       Gate                      Off state and size
====== ============================ ========================= ===============================================
XMpu   pfet_01v8, 2/0.15 um         en                        pulls the mirror's gate node ``iref`` to VDD,
                                                              so no sink or leakage at ``iref`` is copied;
                                                              under 50 mV across it at 20 uA (hand
                                                              estimate)
XMpd   nfet_01v8, 1/0.15 um         enb                       holds vb, and vg through the feed, at vss; it
                                                              only discharges vb's capacitor
XMfoot nfet_01v8, 40/0.15 um, nf=8  en                        opens the foot of the cascode divider; about
                                                              30 ohm at ss_hot by hand estimate, under 1%
                                                              of a divider unit
====== ============================ ========================= ===============================================

XMpu and XMpd sit in ``lna_bias`` and ``lna_diff_bias``, and XMfoot in
``lna_cas_bias``, which both versions share. In the off state vcas rises to
VDD through the divider's upper units, M2 stays on with its gate and drain
at VDD, and each island of the stack sits near VDD less a threshold
(design review, DR45). The switches and the inverter are drawn in both
cores, ``en`` is labelled on metal2, and both cores
are clean in DRC and LVS. Every bench other than ``off`` and ``wake``
drives ``en`` high through 1 kohm.

A sink left on at ``iref`` while ``en`` is low is not copied into the stack,
but XMpu carries its whole current from VDD, so the off current then fails
its 1 uA row. The reference sink is therefore switched off with ``en``
(design review, DR48).

13.2 Off current and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``off`` bench (``off_diff``) holds ``en`` low from power-up with the
reference sink off and the bench's 10 Mohm left at ``iref``, runs a 20 us
transient, and gives the mean supply current over its last 100 ns. The run
is longer than 1 us so that a node held only by the 10 Mohm has stopped
moving. The mean over 0.9 to 1 us is 2.8 to 8.3% above the figure at 20 us
in the runs below (0.170 to 0.207 uA, extracted), and the row
``off_current_settled`` holds the change from the mean over 9.9 to 10 us to
the figure to 1%. The ``wake`` bench (``wake_diff``) starts in the settled
off state with the supply up, raises ``en`` and the 20 uA sink at 20 ns,
drives a -40 dBm tone at 2.44 GHz, and gives the time from ``en`` rising
until the tone's transducer gain, taken over 20 tone cycles, stays within
0.5 dB of its settled value. ``en`` falls at 620 ns.

The following table comes from the ``off``, ``wake``, ``off_diff`` and
``wake_diff`` benches of the CI run of commit 3aaad55 (section 11), on the
extracted cores.

=================================== ========= ======= ======= ======= ======= ============== ====
Figure                              Version   tt      ss_hot  ss_cold ff_cold Limit          Unit
=================================== ========= ======= ======= ======= ======= ============== ====
Off current                         single    0.181   0.167   0.163   0.199   1 (own)        uA
Off current                         diff      0.181   0.169   0.163   0.199   1 (own)        uA
Off current change, 10 to 20 us     single    0.17    0.08    0.18    0.11    1 (own)        %
Off current change, 10 to 20 us     diff      0.26    0.11    0.26    0.17    1 (own)        %
Wake-up                             single    0.295   0.344   0.352   0.246   1 (own)        us
Wake-up                             diff      0.295   0.352   0.352   0.238   1 (own)        us
Settled gain of the tone            single    14.60   13.73   14.78   15.30                  dB
Settled gain of the tone            diff      16.75   15.01   16.17   18.29                  dB
Largest terminal voltage over VDD   single    1.00011 1.00010 1.00014 1.00011 1 (own)
Largest terminal voltage over VDD   diff      1.00025 1.00026 1.00034 1.00022 1 (own)
Drain ripple 50 ns after en falls   single    0.771   0.583   0.692   0.926                  mV
Drain ripple 50 ns after en falls   diff      3.69    1.44    2.40    8.33                   mV
=================================== ========= ======= ======= ======= ======= ============== ====

The off figures hold with the reference sink switched off with ``en``, as
in the ``off`` benches. The off current is then almost all the bench's
10 Mohm at ``iref`` through the pull-up (design review, DR46), 0.18 to
0.20 uA at 1.62 to 1.98 V.

The largest terminal voltage is taken across every pair of terminals of
the stack's devices while ``en`` switches, each terminal averaged over one
tone cycle, and divided by the corner's VDD. It misses its row by 0.2 to
0.5 mV in both versions, at M2's vcas as ``en`` rises, and stands in
``signoff/pending`` with its best figures, 1.00014 and 1.00034 at ss_cold.
In the off state M2's gate and drain sit at exactly the chip's supply, so
the row has no margin, and the edge of ``en`` lifts vcas through the open
foot of the divider. The three attempts to hold it are in the design
failures, section 38.

13.3 Planted fault
~~~~~~~~~~~~~~~~~~

``iref_pull_up_left_out.patch`` takes XMpu out of ``lna_bias`` and out of
the drawing, so LVS still matches. With ``en`` low the mirror then copies
the current drawn from ``iref`` by the 10 Mohm into the replica. In the faults check of the CI run of commit 3aaad55, the ``off`` bench on
the patched copy read 1.81 uA at tt, 1.74 uA at ss_hot, 1.21 uA at ss_cold
and 1.93 uA at ff_cold, so ``off_current`` fails at every corner. At
ss_cold the current still moved by 5.6% from 10 to 20 us, which
``off_current_settled`` also fails.

The first cut of the off bench withheld its figure when the current still
moved by more than 1%, so the fault left ``off_current`` without a value at
ss_cold, and the sign-off counts a row without a value as not caught. The
change is now a row of its own, ``off_current_settled``, and the figure is
always given.

14 Third-order intercept
------------------------

``make iip3`` drives each amplifier with two tones of equal level at 2.43 and
2.45 GHz, steps their level by 5 dB every 150 ns from -40 dBm a tone in one
transient run a corner, and reads the tones and the third-order products at
2.41 and 2.47 GHz by a least-squares fit over the last 100 ns of each step.
Lines of slope 1 and 3 are fitted to the tones and to each product over the
steps where their slopes are 1 and 3, and the input intercept is where they
meet; the figure is the lower of the two products' intercepts. The
following figures come from ``make iip3`` on the extracted cores of commit
223367d at the four corners, run once outside CI; ``doc/iip3.rst`` records
every step, fit and run.

============ ======= ========== ========== ========= ==============
Amplifier    Corner  IIP3 (dBm) OIP3 (dBm) Gain (dB) Fit (dBm)
============ ======= ========== ========== ========= ==============
single-ended tt      -0.46      14.00      14.46     -35 to -20
single-ended ss_hot  -2.56      11.02      13.57     -35 to -20
single-ended ss_cold -2.77      11.85      14.62     -35 to -20
single-ended ff_cold -0.62      14.52      15.14     -40 to -20
differential tt      -1.06      15.96      17.02     -40 to -20
differential ss_hot  -1.63      13.69      15.32     -35 to -20
differential ss_cold -2.24      14.21      16.46     -35 to -20
differential ff_cold -2.08      16.37      18.45     -40 to -20
============ ======= ========== ========== ========= ==============

Both intercepts are lowest at ss_cold: -2.77 dBm single-ended (against
-0.46 dBm at tt) and -2.24 dBm differential (against -1.06 dBm at tt). The
specification sets no bar on the intercept, so no row holds it. Every run
completed and every fit had at least four steps. ``make iip3`` run again on
a fresh clone of commit 3aaad55 (16 min on 8 cores) gave the same figures.

15 Views
--------

``make layout`` (or ``make lef``) writes a LEF abstract of each drawn core
into ``build/lef``, by ``layout/lef.tcl`` in Magic from the core's GDS: the
ports on their metal as pins and the rest as obstruction. Each abstract has
exactly the ports of its ``.subckt`` line as pins, 11 for ``lna_core`` and
16 for ``lna_diff_core``, which ``lenkor/lef_pins.py`` checks as it is
written; Magic would otherwise make the internal label ``xbias/vb`` a pin
(design review, DR47). Each abstract is given in its cell's ``lef`` key in
``signoff/lna_core.toml`` and ``signoff/lna_diff_core.toml``, whose lef
check passes.

``xschem/`` holds a symbol of each core, ``lna_core.sym`` and
``lna_diff_core.sym``, whose pins are the ports of the extracted
``.subckt`` line in order and whose definition is the extracted netlist in
``build/extracted``, since a symbol of the hand-written core would not
agree with the extracted benches (design review, DR43). ``lna_sp.sch`` and
``lna_diff_sp.sch`` place each core with its coils, gate resistors, pads,
ports and the package, as the ``sp`` and ``sp_diff`` benches do, as
S-parameter benches at tt. ``make views`` netlists both with xschem in
batch, holds each symbol's pins to the extracted ``.subckt`` line, runs the
netlists in ngspice and compares S21 (Sdd21) at 2.44 GHz with the figure
that ``signoff sim`` prints for ``sp`` (``sp_diff``) at tt. On commit
223367d (``make views``, run once) the schematics and ``signoff sim``
agreed to 0.0001 dB: S21 14.5532 dB and Sdd21 17.1442 dB, against a
tolerance of 0.1 dB. ``tests/test_views.py`` runs the same check after
``make extract``.
