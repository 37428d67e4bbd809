.. ---------------------------------------------------------------------------
.. design_review.rst  Design review findings and what covers them
.. ---------------------------------------------------------------------------

Lenkor Design Review
====================

1 Findings
----------

The plan was reviewed against the specification, the kit's model files and
the sign-off tool's manual before any circuit was designed. DR13 to DR19
came from a second round on the first cut and the plan to draw it, and DR20
to DR26 from a third round, which ran the signed-off core on a package
ground return and to 60 GHz and reviewed the plan of the differential
version. DR27 to DR32 came from a fourth round, which ran the core on the
package at eight corners and crossings and read the differential plan again.
DR33 to DR40 came from a fifth round, which ran the differential version one
ground pin at a time and read the plan to draw its core. DR41 to DR47 came
from a sixth round, which ran both extracted cores to 60 GHz with 0.5 and
1 nH on the ground pins and read the plan for the single-ended fix, the
power-down mode and the views. Every finding is
listed below with its failing case, its severity, the fix now in the design
and the test or run that covers it. Tests are the pytest cases under
``tests/``. Runs are benches of ``signoff run signoff/lenkor.toml``, and
checks are those of ``signoff run signoff/lna_core.toml``. Runs of the
differential version are benches of ``signoff run signoff/lenkor_diff.toml``
on the extraction of its drawn core, and checks are those of ``signoff run
signoff/lna_diff_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 20 uA cascode divider with 4 pF settles in about 100 ns, so at
       ss_cold vcas is 0.66 V when the tone starts and the gain row
       measures a starved stack.
     - Serious
     - The divider draws 100 uA (4 kohm at vcas with 4.5 pF), the gate feed
       is 15 kohm, and the tone starts after a 600 ns wait. The ``tran`` and
       ``power`` benches print the drift of vg and vcas from 550 to 600 ns
       and give no gain or power above 1 mV.
     - Runs ``tran`` and ``power`` at every corner. Tests
       ``test_tran_drift_withholds_gain`` and
       ``test_power_drift_withholds_power``.
   * - DR2
     - A source resistor given an instance temperature makes noise at that
       temperature offset by the nominal one, so NF reads 0.2 dB high at tt
       and a 6 dB pad reads 6.10 dB.
     - Serious
     - Both port resistors are noiseless and F = 1 + inoise^2 / (4 k 290 K
       50 ohm).
     - Test ``test_pad_noise_figure``: a 6 dB pad held at 290 K reads
       6.00 dB at 27 C and the pad at 105 C reads 6.89 dB. Run ``noise``.
   * - DR3
     - A signed model error of -0.6 dB passes a 0.3 dB maximum.
     - Serious
     - The model bench prints the absolute difference and the signed one
       under another name.
     - Run ``model`` at every corner (row ``model_nf``). Tests
       ``test_model_off_by_0p6_fails_either_way`` and
       ``test_close_model_passes``.
   * - DR4
     - Extraction renumbers devices and splits M2 into 128 fingers, so a
       bench that names M2's noise vector voids every noise row.
     - Serious
     - The ``noise`` bench's post script reads the run's own netlist, sums
       every device with its gate on vcas and a diffusion on drn, and fails
       unless their widths add up to 320 um.
     - Tests ``test_schematic_selection``, ``test_extracted_selection``,
       ``test_wrong_cascode_width_fails``, ``test_share_on_schematic_run``
       and ``test_share_on_extracted_run``. Run ``noise``.
   * - DR5
     - A stack written as one M1 and one M2 has a single cascode net, while
       the layout has one island per pair, so LVS fails.
     - Serious
     - ``lna_stack`` is 128 written-out instances of a one-finger pair, each
       with its own island, whose area is entered once on M1's drain.
     - Test ``test_stack_is_128_written_out_pairs`` and
       ``test_pair_island_joins_one_finger_each_and_carries_its_area_once``.
       Check ``lvs`` of ``signoff/lna_core.toml`` matches the drawn core.
   * - DR6
     - A diode-connected replica sits at VDS = VGS while M1 sits near
       0.3 V, which moves the stack current by tens of percent at ss_cold
       and ff_cold.
     - Serious
     - The replica is 8 pairs of the stack, M4's gates on vcas and M3's
       gate tied to M4's drain.
     - Run ``bias`` prints M1's and the replica's drain-source voltage
       (``vds_stack_v``, ``vds_replica_v``) at every corner, and row
       ``vds_stack`` holds M1's at 0.25 V or more. The ``power`` bench runs
       at tt alone, because its row has mismatch samples.
   * - DR7
     - Leaving Rg_est, Rfeed and the pads out of the model puts it 0.2 dB
       off at tt and 0.58 dB off at ss_hot.
     - Serious
     - The model takes every element of the input and bias network from the
       simulated netlist and reads the single-device noise generators apart.
     - Run ``model`` at every corner, on the extracted core. Tests
       ``test_schematic_reads_into_the_model``,
       ``test_finger_generators_read_apart`` and
       ``test_lg_alone_reads_its_loss``.
   * - DR8
     - An extraction that drops the islands' area still shows about 110 fF
       at the cascode node, so a 30 fF threshold passes a broken netlist.
     - Serious
     - The budget is 180 fF at tt and 225 fF at ss_cold, and the netlist
       text must give every island its area within 10%.
     - Run ``cascode_node`` prints the node's capacitance per pair for the
       run's netlist and for the schematic, and fails unless all 136 islands
       carry their area and outer perimeter. Tests
       ``test_extracted_islands_carry_their_geometry`` and
       ``test_extracted_island_without_area_fails``. The model reads the
       same islands (run ``model``, test
       ``test_schematic_without_island_area_fails``).
   * - DR9
     - 64 fingers of 5 um give a gate resistance of 3.2 ohm at tt and
       4.4 ohm at res high.
     - Minor
     - 128 fingers of 2.5 um contacted at both ends. ``Rg_est`` in ``lna``
       is written from the kit's ``sw_rp1`` and ``sw_rcp1``. The
       expression gives 1.06 ohm with the kit's nominal values.
     - Run ``noise`` at every corner, with the res corner of each.
   * - DR10
     - Mirror and replica noise reaches M1's gate through Rfeed and adds
       about 0.045 to F - 1.
     - Minor
     - Cvb of 2.1 pF at vb.
     - Run ``noise``.
   * - DR11
     - 1 Mohm across the 20 uA sink adds about 1 uA to every bias current.
     - Minor
     - Every bench puts 10 Mohm across the sink.
     - Runs ``sp``, ``noise``, ``tran``, ``power`` and ``p1db``.
   * - DR12
     - The replica draws 0.3375 mA, not 0.32 mA, and Lg + Ls must also
       resonate the Miller part of Cgd.
     - Minor
     - The budget was corrected. The coils were set by simulation (Lg
       10.8 nH, Ls 0.4 nH).
     - Runs ``power`` and ``sp``.
   * - DR13
     - With vcas at 2/3 VDD, M1's drain-source voltage is 0.20 V at
       ss_cold, under the plan's 0.25 V, and the cascode share rises to
       8.1% at ss_hot.
     - Serious
     - The divider is four equal res_high_po units with vcas one unit below
       VDD, so vcas sits at 3/4 VDD.
     - Run ``bias`` at every corner and row ``vds_stack`` (at least
       0.25 V). Test ``test_divider_is_four_equal_units``.
   * - DR14
     - The reference device needs 1.33 V of source-gate voltage at ss_cold,
       so 0.29 V is left at iref for the user's sink.
     - Serious
     - The mirror runs at half the current density (4 and 68 fingers of
       5/1 um, still 1:17). pfet_01v8_lvt was tried and rejected, because
       it moved the stack current by 3.5 to 38%.
     - Run ``bias`` at every corner and row ``iref_compliance`` (at least
       0.3 V). ``make crossings`` prints iref at the five crossings.
   * - DR15
     - A poly contact head on every finger breaks the 0.21 um poly
       spacing at both finger pitches.
     - Serious
     - At each end a poly bar joins the two G1 fingers across each source
       strip and the two G2 fingers across each drain strip, with two
       contacts a bar. ``Rg_est`` follows this geometry.
     - Checks ``drc`` and ``lvs`` of ``signoff/lna_core.toml``. Run
       ``noise``.
   * - DR16
     - Magic splits each island between its two devices, so a check that
       reads M1's drain alone fails a good extraction.
     - Serious
     - Every island check sums area and perimeter over the island net's
       terminals.
     - Runs ``cascode_node`` and ``model``, whose single fingers carry the
       islands' summed area and perimeter. Tests
       ``test_small_extraction_passes``,
       ``test_small_extraction_without_geometry_fails`` and
       ``test_extracted_islands_carry_their_geometry``.
   * - DR17
     - Probes below ``lna_core`` name no node in an extracted run when
       the deck instantiates ``lna``.
     - Serious
     - Every bench instantiates ``lna_core`` at its top level through
       ``bench/amplifier.spice``, and the layout labels ``xbias/vb``,
       ``xstack/x1/x`` and ``xbias/xrep1/x``.
     - Runs ``bias``, ``power``, ``tran`` and ``cascode_node`` on the
       extracted core. Test ``test_bench_surroundings_repeat_the_amplifier``.
   * - DR18
     - Cblk's bottom plates on vg add about 32 fF to the gate and move
       the input match.
     - Minor
     - Every MIM's bottom plate is on its lower-impedance node (Cblk on
       rfi), and the coils were set again on the extracted core.
     - Runs ``sp`` and ``noise`` on the extracted core.
   * - DR19
     - The bypass damping resistor of w = 40 um cannot be drawn as one
       res_high_po and is 14.5 ohm, not 4 ohm.
     - Minor
     - 14 parallel units of 5.73 x 0.51 um. The kit's model gives 101.6 ohm
       a unit at tt, so 7.3 ohm, near the 7 ohm of 1 nH against 20 pF.
     - Run ``sp`` (K from 0.1 to 10 GHz). Test
       ``test_damping_is_parallel_units_of_a_kit_width``.
   * - DR20
     - The extraction couples drn to src by 55 fF where their straps run
       side by side over the stack. With Ls this makes the output port
       slightly active from about 12 to 35 GHz on an ideal ground, which
       the specification's K rows (to 10 GHz) cannot see.
     - Serious
     - The stack's drain and source wiring never run side by side, which
       brings the coupling to 33.9 fF. Of that, 28.7 fF is the side
       coupling of the contact strips inside the fingers, and the rest is
       accounted for in design failure 18. The sp bench sweeps to 40 GHz
       and prints K and abs(Delta) over 0.1 to 40 GHz as well as over
       0.1 to 10 GHz.
     - Rows ``k_factor_40ghz`` and ``delta_40ghz`` at every corner. Tests
       ``test_stable_point_at_10_ghz_and_above`` and ``test_active_port``
       on hand-computed two-ports in both port orders. ``make
       ground_return`` at 0 nH.
   * - DR21
     - With the core's grounds returned through one package pin of
       0.2 nH, the extracted core at tt has K of -0.66 at 6.2 GHz and an
       active output port.
     - Serious
     - ``bench/package.spice`` returns each ground pin through its own
       0.2 nH and 0.05 ohm, and the source coil returns to the board on its
       own. The paths were found one at a time (design failure 16), and the
       core has four ground pins: ``vss`` (substrate and bias),
       ``vss_cas`` (Cdec, damped by 51 ohm in series), ``vss_out`` (Csh)
       and ``vss_byp`` (bypass). Every bench takes the package.
     - Rows ``k_factor_40ghz`` and ``delta_40ghz`` and every locked row on
       the package at every corner. ``make ground_return`` records 0 to
       1 nH (``doc/ground_return.rst``). Planted fault
       ``cascode_decoupling_undamped.patch``. Tests
       ``test_ground_pins_keep_their_returns_apart`` and
       ``test_cascode_decoupling_is_damped_on_its_own_pin``.
   * - DR22
     - The differential version's common mode, with 0.5 nH of shared
       ground return, has K of -0.11 and abs(Scc22) of 1.41 at 2.0 GHz and
       as much gain as the differential mode.
     - Serious
     - The common mode was designed first, on the four-port and on a
       common-mode half circuit at the four corners. The stabiliser is
       60 ohm in parallel with 1.2 pF from the supply to the drain coils'
       centre tap, inside ``lna_diff_core`` (design failure 22). On the
       extraction Kcc is 1.53 or more to 40 GHz at 0.2 nH and 1.09 or more
       at 0.5 nH a pin, and the common-mode gain is at least 12.3 dB below
       the differential gain.
     - Rows ``k_common``, ``delta_common``, ``k_common_40ghz``,
       ``delta_common_40ghz`` and ``cm_rejection`` at every corner.
       ``make common_mode_return`` records 0 to 1 nH on the four-port at
       the four corners (``doc/common_mode_return.rst``). Planted fault
       ``centre_tap_decoupled.patch``.
   * - DR23
     - A balun gain left open moves the differential noise figure by 3 to
       6 dB and the -40 dBm tone by 3 dB.
     - Serious
     - E-source gains of plus and minus 0.5 through 50 ohm a side, noise
       referred to the differential EMF over 100 ohm, a tone of 8.944 mV
       peak of differential EMF.
     - Test ``test_balun_pad_noise_figure`` (two 6 dB pads read 6.00 dB
       with gains of 0.5, and 3.96 and 2.42 dB with 0.707 and 1). Tests
       ``test_through_reads_unit_gain`` and ``test_through_with_open_side``.
       Runs ``noise_diff`` and ``tran_diff``.
   * - DR24
     - Reworking ``lna_bias`` for both versions would break the signed-off
       single-ended core.
     - Serious
     - The differential version has ``lna_half_stack``,
       ``lna_diff_bias`` and ``lna_diff_core`` of its own and shares only
       ``lna_pair`` and ``lna_cas_bias``. Both configurations run in the
       same landing.
     - ``signoff run`` on ``signoff/lenkor.toml``, ``signoff/lna_core.toml``,
       ``signoff/lenkor_diff.toml`` and ``signoff/lna_diff_core.toml`` in CI.
   * - DR25
     - Halves in rows ordered A B B A cannot be wired symmetrically, which
       shows only as mode conversion after extraction.
     - Serious
     - The drawn core's halves are mirrored about the array's vertical
       centre line with the replica on it. On the extraction Sdc21 and
       Scd21 are 123.7 dB or more below Sdd21 at the four corners.
     - Rows ``mode_conversion`` and ``ab_capacitance`` at every corner on
       the extraction. Planted faults ``strip_trim_one_half.patch`` and
       ``vg_lead_unmirrored.patch``.
   * - DR26
     - 64 pairs a half need Lg of about 16 nH, 1.5 dB of noise figure from
       Lg alone.
     - Minor
     - 96 pairs a half at 2.52 mA, from the sweep at ss_hot.
     - ``make sizing`` (``doc/sizing.rst``). Tests of ``test_sizing.py``.
   * - DR27
     - The single-ended core's margin to the ground return is one step: at
       0.3 nH a pin K falls below 1 near 6 GHz at tt, ss_cold and ff_cold,
       and 0.5 nH on ``vss`` alone gives K of -0.10 at tt.
     - Serious
     - The record runs 0 to 1 nH with 0.3 and 0.4 nH on every pin, and
       each pin alone at 0.5 and 1 nH, at the four corners, and gives for
       each pin and for every pin together the largest return that holds
       K and S11 at every corner. The datasheet states 0.2 nH as the
       largest return that holds at every corner. The fix of the ``vss``
       path is later work.
     - ``make ground_return`` (``doc/ground_return.rst``). Tests of
       ``test_records.py``.
   * - DR28
     - The gate bus's wiring costs 0.2 dB of noise figure.
     - Minor
     - In the drawn differential core each half's gate strap runs on the
       outer side, away from vcas and the source lanes, and couples
       82.5 fF to the AC grounds a half on the extraction. The noise
       figure at tt is 2.020 dB against 2.041 dB with the estimated loads.
     - Runs ``noise_diff`` at every corner on the extraction, and the
       ``nf`` row of ``signoff/lna_diff_core.toml``.
   * - DR29
     - The differential gain was budgeted from a gain that the ground
       return lends to the single-ended core.
     - Serious
     - The drain coil is 5.5 nH a half and the output match was set again
       (0.91 pF and 1.0 pF). Sdd21 is 15.1 dB or more at the four corners
       on the package.
     - Rows ``s21``, ``tran_gain`` and ``tran_gain_typical`` at every
       corner.
   * - DR30
     - 2.9 mA a half puts the worst of 20 power samples near 12 mW.
     - Serious
     - 2.52 mA a half (mirror of 10.5 times the reference into 8 replica
       pairs). The 20 samples give 8.5 to 10.3 mW.
     - Row ``power`` over 20 samples. ``make sizing``.
   * - DR31
     - A common-mode half circuit with only the source return doubled is
       optimistic.
     - Serious
     - The half circuit that doubled every shared L and R and halved
       every shared C agreed with the four-port's Kcc within 0.6% at tt
       and ff_cold. It never instantiated ``lna_diff_core``, so it could
       not take the extraction and was retired (DR38). The record now runs
       on the four-port itself, at seconds a run.
     - ``make common_mode_return`` on ``sp_diff``
       (``doc/common_mode_return.rst``). Tests of ``test_records.py``.
   * - DR32
     - A stabiliser off the drawn core would be neither drawn nor in LVS,
       and a resistor at the sources' centre moves the bias by 12 to 41%.
     - Serious
     - The stabiliser is on the drain side, inside ``lna_diff_core``, with
       the centre tap ``ctap`` as a port. It carries no source current, so
       the replica needs no image. Its 0.33 V drop leaves M2 0.95 V at ss_cold
       (a copy of ``power_diff`` saving the drain, run once outside CI).
     - Rows ``vds_stack`` and ``iref_compliance`` at every corner.
       Planted fault ``centre_tap_decoupled.patch``.
   * - DR33
     - With the other pins at 0.2 nH, 0.5 nH on ``vss`` alone gives Kcc of
       0.88 at tt and 0.49 at ff_cold, while every pin raised together
       holds to 1 nH, so the record of that time could not see it.
     - Serious
     - 20 ohm of res_high_po from ``vss`` to ``vss_byp`` inside
       ``lna_diff_core``, drawn and extracted (design failure 24). On the
       extraction Kcc to 40 GHz is 1.47 or more with ``vss`` alone at
       0.5 nH and 1.09 or more with every pin at 0.5 nH at the four
       corners, and Kdd does not move.
     - Rows ``k_factor_40ghz_vss_0p5nh``, ``delta_40ghz_vss_0p5nh``,
       ``k_common_40ghz_vss_0p5nh``, ``delta_common_40ghz_vss_0p5nh`` and
       the four ``_all_0p5nh`` rows at every corner. ``make
       common_mode_return`` runs each pin alone at 0.5 and 1 nH.
   * - DR34
     - In the single-ended core the same pin's path is the stack's bulk
       alone (K of -0.31 at tt with 0.5 nH on ``vss``).
     - Serious
     - 20 ohm of res_high_po from ``vss`` to ``vss_byp`` inside
       ``lna_core``, drawn and extracted, with the cascode gate held to vdd
       (DR42). On the extraction K to 40 GHz is 1.57 or more with ``vss``
       alone at 0.5 nH and 1.105 or more with every pin at 0.5 nH at the
       four corners.
     - Rows ``k_factor_40ghz_vss_0p5nh``, ``delta_40ghz_vss_0p5nh``,
       ``s11_vss_0p5nh``, ``s21_vss_0p5nh`` and the same rows for
       ``vss_byp`` alone and every pin, at every corner. ``make
       ground_return`` (``doc/ground_return.rst``).
   * - DR35
     - The differential output is not matched (Sdd22 -7.7 dB at tt), and
       no figure gave it.
     - Minor
     - ``sp_diff`` prints Sdd22 and Scc22, and the datasheet gives both at
       the four corners (Sdd22 -7.13 dB at tt and -4.89 dB at ss_hot on
       the extraction).
     - Tests ``test_identical_halves_give_the_two_port`` and
       ``test_coupled_mixed_mode_by_hand``. No row.
   * - DR36
     - The mirrored rows leave each half one outer side, and Kdd to 40 GHz
       at ff_cold falls below 1 at about 32 fF of drain-source coupling.
     - Serious
     - The sources leave on the outer side, the drains are collected on
       metal4 on the inner side and along the array's top edge, and each
       contact strip's metal1 is cut back at the other net's end. The
       extraction gives 16.73 fF a half and Kdd of 2.28 at ff_cold.
     - Row ``drain_source_coupling`` at every corner. Tests of
       ``test_symmetry.py``.
   * - DR37
     - The rule for the damped path admitted ``vss_out``, which makes the
       common mode worse (Kcc -0.15 at ff_cold).
     - Serious
     - The path goes to ``vss_byp``. The tries to ``vss_cas`` and
       ``vss_byp`` at 5 to 20 ohm are in design failure 24.
     - The ``vss`` rows of DR33.
   * - DR38
     - ``bench/cm_half.spice`` never instantiates ``lna_diff_core``, so it
       cannot take the extraction.
     - Serious
     - The half circuit, its bench ``sp_cm`` and its row
       ``k_common_half_40ghz`` are retired, and the record and the rows
       run on the four-port with ``at``.
     - ``make common_mode_return`` (``doc/common_mode_return.rst``). Tests
       of ``test_records.py``.
   * - DR39
     - A shield under the input raises ``inp`` about sevenfold and breaks
       Sdd11 and noise figure.
     - Minor
     - No shield is drawn. The damped path costs nothing in the
       differential mode.
     - Rows ``s11`` and ``nf`` at every corner on the extraction.
   * - DR40
     - A 25 dB mode-conversion bar trips only at about 30 fF on one gate,
       so a one-sided 20 fF slip would pass every row.
     - Minor
     - The A against B difference of every net pair's extracted
       capacitance is a row (2%, or 1 fF on a net below 50 fF), and Sdc21
       and Scd21 are held 40 dB below Sdd21. The drawn core reads 0.00027
       and 123.7 dB.
     - Rows ``ab_capacitance`` and ``mode_conversion`` at every corner.
       Planted fault ``strip_trim_one_half.patch``, which the A against B
       row catches at 8.89 while mode conversion stays at 49 dB. Tests of
       ``test_symmetry.py``.
   * - DR41
     - At tt on the extraction, noise figure was 1.955 dB, of which about
       0.2 dB was the 51 ohm cascode damping's noise reaching the input gate
       through 68 fF from vg to vcas. An undamped or lightly damped second
       capacitor to ``vss_cas`` broke K (-2.36, 0.23, 0.75 at ff_cold).
     - Serious
     - The redraw keeps the G2 bars and the cascode bus at the drain ends,
       so vg to vcas is 31.7 fF. The cascode gate is held to vdd by 2.7 pF
       of MIM, because vdd is held by the bypass and damped above the band
       (design failure 34). On the extraction noise figure at tt is
       1.682 dB, and the cascode damping carries 0.18% of the output noise.
       The differential core was run with 3 and 5 pF from vcas to vdd
       beside its extraction and read 2.0202 dB at tt either way, so it
       keeps its drawing.
     - Row ``nf_typical_drawn`` (1.80 dB at tt). ``python3 -m
       lenkor.noise_budget`` on the ``noise`` run. Tests of
       ``test_noise_budget.py``.
   * - DR42
     - 20 ohm from ``vss`` to ``vss_byp`` with every pin at 0.5 nH gave S11
       of -7.92 dB at ff_cold, and 10 ohm to ``vss_cas`` left K at 0.21.
     - Serious
     - The link goes to ``vss_byp`` only. The hold to vdd raises the
       input's real part from about 28 to 40 ohm, and Ls is 0.5 nH with
       Lg 7.6 nH (design failure 32). With every pin at 0.5 nH the
       extraction gives S11 of -10.70 dB and S21 of 14.24 dB at the worst
       corners.
     - Rows ``s11_all_0p5nh``, ``s21_all_0p5nh`` and those of each pin
       alone at every corner. ``make ground_return``.
   * - DR43
     - An xschem symbol of the hand-written core cannot agree with the
       extracted bench (S21 0.38 dB and S11 4 dB apart at 2.44 GHz).
     - Serious
     - The symbols ``xschem/lna_core.sym`` and ``xschem/lna_diff_core.sym``
       bind to the extracted netlists in ``build/extracted``, and their check
       runs after extraction: xschem netlists each amplifier's schematic,
       the symbol's pins are held to the extracted ``.subckt`` line, and
       S21 (Sdd21) at 2.44 GHz from ngspice is held to the ``sp``
       (``sp_diff``) figure at tt within 0.1 dB.
     - Tests ``test_views.py`` (``test_view_agrees_with_sp_bench`` and the
       pin and netlist cases) and ``make views``; both agreed to 0.0001 dB
       on commit 223367d.
   * - DR44
     - A power-down fault that moves the vb switch to vg's side of the
       feed changes neither the off current nor the wake-up.
     - Serious
     - The planted fault is the ``iref`` pull-up left out, in the schematic
       and in the drawing, so LVS still matches and only the off current
       shows it.
     - Fault ``iref_pull_up_left_out.patch`` of ``signoff/lenkor.toml``,
       caught by row ``off_current`` (1.21 to 1.93 uA against 1 uA).
   * - DR45
     - In the off state vcas rises to VDD, so M2 stays on and each island
       sits near VDD less a threshold.
     - Minor
     - The ``wake`` benches start in that state, check that vcas is at VDD
       and the input gates at ground before ``en`` rises, and give the
       largest voltage across two terminals of the stack's devices over
       one-cycle means. The row misses by 0.2 to 0.5 mV, since the off state
       holds M2's gate and drain at exactly VDD; it stands in
       ``signoff/pending`` after three attempts (design failures, section
       38).
     - Runs ``wake`` and ``wake_diff``, row ``mode_change_stress``
       (pending); tests ``test_power_down.py`` (off-state and terminal
       cases).
   * - DR46
     - The bench's 10 Mohm at ``iref`` draws 0.18 to 0.20 uA through the
       pull-up, a fifth of the 1 uA off-current budget.
     - Minor
     - The ``off`` benches keep it, where it also shows a missing pull-up,
       and the off current reads 0.163 to 0.199 uA over the corners in both
       versions.
     - Runs ``off`` and ``off_diff``, rows ``off_current`` and
       ``off_current_settled``; tests ``test_power_down.py`` (off cases).
   * - DR47
     - A LEF written from the GDS makes the internal label ``xbias/vb`` an
       eleventh pin.
     - Minor
     - ``layout/lef.tcl`` writes each abstract from the GDS and
       ``lenkor/lef_pins.py`` fails it unless its pins are exactly the ports
       of the core's ``.subckt`` line, in order; ``make lef`` removes a
       failed abstract.
     - Check lef of ``signoff/lna_core.toml`` and
       ``signoff/lna_diff_core.toml``; tests ``test_lef_pins.py``.
   * - DR48
     - A reference sink left on with ``en`` low draws its current from VDD
       through XMpu, failing the off-current row.
     - Minor
     - README and datasheet: switch the sink off with ``en``.
     - Documents only; no bench runs it.
