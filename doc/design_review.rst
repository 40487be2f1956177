Design review
=============

The plan was reviewed before any circuit work by reading and hand
calculation against the specification, and a second time by reading the
plan alone. Each finding below is a failing case worked through the plan,
with the fix we took and the test or run that covers it. Where the part
that a fix needs is not built yet, the finding waits for it and its row
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's block runs draw a mismatch of their own, so the trim
       search cancels an error that the replayed sample does not have. The
       replay error grows to 0.6 to 1.4 dB sigma and a 29 to 31 dB window
       is missed in one of 24 samples with high probability.
     - breaks ``trimmed_gain``
     - The model takes gains and tail currents from the replayed sample
       itself (``.op`` and inner-net ``.ac`` at 1.8 V and 27 C, same seed,
       same netlist). Block runs give only poles and limiting levels.
     - Waits for the model and the ``trim`` bench (pending).
   * - R2
     - The search clears a bit whenever the amplitude is high, so it ends
       on the highest code at or below 30 dB, up to 0.48 dB low.
     - breaks ``trimmed_gain`` with R1 or R4
     - Target half a step above 30 dB (about 30.2 dB).
     - Waits for the trim logic; its bench needs a case whose model gain
       lies exactly between two codes (pending).
   * - R3
     - Loads sized for 28 S/A while the devices give 18 to 24 S/A leave
       the chain at 13 to 25 dB.
     - breaks ``gain``
     - Every gm device is sized at 24 S/A from a simulated gm/ID, and each
       load is R = 2 A0 / ((gm/ID) I).
     - ``make gmid`` (gm/ID and gm*R of stage 1's last cell at code 8,
       from its own deck on the schematic of the final design): 24.0 S/A
       and 2.21 at tt, and gm*R from 2.10 (ss_cold) to 2.31 (ff_hot).
       ``ac`` gain at code 8 and tt is 30.7 dB with both stages
       extracted.
   * - R4
     - A reference-current error shared by every tail moves the chain gain
       by 0.3 dB per 1 %, and 100 um2 bias devices give 0.97 dB sigma,
       beyond the trim range.
     - breaks ``trimmed_gain``
     - K = 8 and bias-path devices of about 500 um2, for 1 % sigma or less.
     - ``make gain-sigma`` (30 samples at code 8 and tt, outside CI) gives
       0.392 dB sigma with both stages extracted and 0.338 dB on the
       schematic, above the 0.3 dB budget, so it is listed as pending. The rows ``trim_reach_low`` and
       ``trim_reach_high`` hold the reach that the trim needs, and the trim
       codes at ss and ff wait for the trim bench.
   * - R5
     - Tail V_DS differs from the diode's by up to 1.3 V over corners, so
       plain mirrors move the loop gain by about 15 %.
     - risk to ``peaking`` and the gain-margin rows
     - Cascoded tails with a wide-swing cascoded diode, loop gain centred
       at 1.4.
     - ``loops`` prints each stage's loop gain beside its margins, held by
       the project rows ``stage1_loop_gain`` and ``stage2_loop_gain``
       (1.2 to 1.8). The first circuit missed them at ss_cold and ff_hot
       (1.10 to 1.81). With the final bias and both stages extracted they
       run 1.29 to 1.64 over the corners and 1.29 to 1.68 over the
       crossings.
   * - R6
     - A stage 2 whose peak coincides with stage 1's adds the two, 2.9 dB
       at 1.5 times the width with the input pole left out.
     - risk to ``peaking``
     - Reworked by case 3 of the second review below.
     - ``ac`` peaking at every corner, codes 0 and 15.
   * - R7
     - The high-pass filter and the offset loop leave a 7 to 9 us pulse
       after each burst, and a whole-burst duty window counts it (57 %).
     - breaks ``duty_40mv`` and ``duty_400mv`` through the bench
     - The duty window runs from the burst's first input edge to its last
       plus half a bit, with +-25 mV hysteresis, and the bench prints the
       pulse count.
     - ``tests/test_measure.py`` (a synthetic trace with the trailing pulse
       and idle ripple gives 50 % and 16 pulses) and ``burst`` at tt.
   * - R8
     - The model row bounds only fH, about 1.2 dB at the band edge, while
       the trim rests on the model's midband gain.
     - risk to ``trimmed_gain``
     - The ``model`` bench also prints the 450 kHz gain error, held to
       0.3 dB by a project row.
     - Waits for the model (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The rows that the specification holds on the extracted circuit
       (gain, both band edges, peaking) sit in a configuration of kind
       models, and no configuration of kind analog is planned for the two
       drawn stages. A stage drawn with too much wiring capacitance or an
       LVS error would still pass on its schematic.
     - breaks the extracted rows once the stages are drawn
     - When a stage is drawn, its ``[[cell]]`` in ``signoff/chala.toml``
       gets its layout, so every row of ``chala`` runs on the whole circuit
       with the extracted stage in place, and the stage gets a
       configuration of kind analog with DRC, LVS and a row of its own.
     - Done for both stages. Every ``chala`` row runs with both stages
       extracted, and ``chala_stage1`` and ``chala_stage2`` run DRC (no
       errors), LVS (match) and each stage's gain and upper edge on its
       extraction. The stage gain rows miss their window at ss_cold and
       are listed as pending.
   * - 2
     - A tester that holds ``cmp_valid`` high for several clocks has one
       stale comparison decide several bits. A nominal part then ends at
       code 15 (31.9 dB) instead of 8.
     - breaks ``trimmed_gain``
     - The search synchronises ``cmp_valid``, takes one comparison per
       rising edge, and needs it low again before the next bit. The
       handshake is stated for the tester.
     - Waits for the trim logic; its bench must send long and asynchronous
       pulses (pending).
   * - 3
     - With stage 2 at 3.5 times stage 1's width its peak lies near
       11.5 MHz, where the chain is already 30 dB down, so it fills none
       of stage 1's droop and the input cell does all the equalising.
     - the design's technique not used
     - Stage 2's cell poles moved to 2.0 times stage 1's, with MIM pole
       capacitors in both stages so that the ratio tracks. A behavioural
       sweep with the input pole included gave a flat chain at 4.4 MHz
       nominally. For loop gains from 1.2 to 1.8 it peaked by at most
       0.55 dB with the input pole at 0.85 of stage 1's, and by 1.2 dB with
       it at 1.0. On the schematic the ratio is 1.95 to 2.07 and peaking
       at most 0.25 dB over the corners.
     - The project row ``stage_width_ratio`` (1.5 to 2.5, from the ``ac``
       bench's inner nets) and ``ac`` peaking.

Review of the first landed circuit
----------------------------------

The landed netlists and benches were read, and the shortest bench that
shows each finding was run, on the schematic unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``ac`` read ``@m.xdut.xstage1.xs1m3n...[gm]`` before its sweep.
       With XS1M3N and XS1M3P renamed in a copy, as extraction renames
       devices, both ``ac`` runs at tt stopped on an invalid vector, and
       f_low, f_high, peaking and stage_width_ratio were not measured.
     - breaks every ``ac`` row once a stage is extracted
     - ``ac`` reads nets only. The gm/ID read-out moved to its own deck,
       which ``make gmid`` runs at every corner with ``--schematic``. The
       same renamed copy of the fixed design gave 4.44 MHz at tt. With both
       stages extracted, ``ac`` measures every row at every corner
       (4.20 MHz at tt, 3.25 MHz at ss_hot).
     - ``ac`` on both extracted stages, in every ``signoff run`` of
       ``chala``.
   * - L2
     - Each cell file instantiated its own wire-load capacitors, so a
       drawn stage could not match its own schematic in LVS.
     - breaks LVS of a drawn stage
     - Cell files hold devices only. The top cell and the ``loops`` bench
       attach each estimate by the flattened names of the cell's inner
       nets (``xstage1.s1_out1p``), and a drawn cell's line is dropped.
       ``ac`` and ``loops`` gave the same figures to five digits before and
       after the move. Both drawn stages now match their cell files in LVS.
     - LVS in ``chala_stage1`` and ``chala_stage2``.
   * - L3
     - Trimmed at ff, 27 C and 1.8 V to the code nearest 30 dB, 30 samples
       gave 26.28 to 26.92 dB at ff, -40 C and 1.62 V. Code 8 at ff_cold
       gave 27.98 dB at 1.98 V and 26.16 dB at 1.62 V, because XN2's V_DS
       followed the supply and the multiplier's current fell 4.8 %.
     - risk to ``gain``
     - Both multiplier branches are cascoded, and the unit's density is
       chosen so that the cells' gm*R follows the multiplier over
       temperature (710 nA per square in the final design). With the final
       design and both stages extracted, code 8 at ff_cold gives 29.63 dB
       at 1.98 V and 28.93 dB at 1.62 V. The same trim and move, from
       ``ac`` on 30 mismatch samples at all 16 codes at ff_cold (27 C and
       1.8 V, then -40 C and 1.62 V), gives 27.80 to 28.26 dB after codes
       chosen at 29.80 to 30.18 dB (28.24 to 28.73 dB on the schematic
       before the stages were drawn).
     - The crossings run (ff at -40 C and 1.62 V). A ``gain`` row at
       ff_cold and 1.62 V waits for the trim bench (pending).

Review of the drawn stages, the model and the trim
--------------------------------------------------

The layout script, its extraction, the model, the trim logic and the
benches were read, and a few benches run on a copy with both stages
extracted.
The "whole run" below is ``make signoff`` of 2026-12-22 (every
configuration, both stages extracted, the bias, input cell and offset loop
as schematics).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L4
     - Both met1 channels ran each pair's n track beside the next pair's p
       track. On the extracted stage 1, C(out1n, out2p) was 10.5 fF
       against C(out1p, out2n) 2.4 fF, and 1 V on vdd gave 731 uV/V at
       4 MHz referred to the input (tt, no mismatch), against zero on the
       schematic.
     - supply and substrate noise turn into signal, seen by no row
     - Every pair runs between vss shields in every channel, both tracks
       of a pair run equally far, each pair is drawn S A | B S, and the
       capacitor halves are mirrored. Every mirror pair of extracted
       capacitances agrees within 0.57 fF.
     - The ``supply`` bench and the project row ``supply_coupling``
       (at most 100 uV/V at 4 MHz, every corner, no mismatch sample):
       11.6 uV/V at tt and 24.6 uV/V at ss_hot in the whole run of
       2026-12-23.
   * - L5
     - The load strips ran 1p 2p 3p 3n 2n 1n, one strip a resistor, so a
       linear gradient split cell 1's loads most.
     - the loads were not interdigitated as the README said
     - Each load is two strips, each cell's four in the order
       1p 1n 1n 1p, all carrying current the same way, with dummies at
       both ends of the array.
     - LVS in ``chala_stage1`` and ``chala_stage2`` (match), and the
       ``offset`` and ``supply_coupling`` rows on the extraction.
   * - L6
     - The stage gains fell when cold: stage 1 12.17 dB at ss_cold against
       13.31 dB at ff_hot, stage 2 10.87 against 12.27 dB, because the
       cell pairs' body effect followed their source voltage and the bias
       unit's did not. The gain after trim ran 28.17 to 31.64 dB.
     - the stage gain rows missed at ss_cold
     - Three recorded attempts (design notes, "Stage gains over
       temperature"). Kept: every cell pair and the input pair in an
       isolated p-well with its body on its common source, the feedback
       pairs on the substrate, each stage re-centred.
     - The stage rows on the extraction (``chala_stage1`` and
       ``chala_stage2``): stage 1 13.07 / 12.87 / 13.23 dB and stage 2
       12.09 / 11.71 / 12.38 dB at tt / ss_cold / ff_hot, both met. The
       gain after trim runs 29.29 (ss_cold) to 30.45 dB (ff_hot) in the
       whole run, and the stretch row ``gain_flat`` (29 to 31 dB) prints
       it in every run.
   * - L7
     - The model took the trim legs as exactly 0.70 + 0.04 code, so it
       read 0.10 to 0.19 dB low with an error that changed with the code,
       and at ff_cold it chose code 6 where the transistors' own rule
       picks code 5. Nothing held the code distance. The bit-error curve
       counted an output inside +-50 mV as an error without saying so.
     - the datasheet's trim accuracy was not backed
     - The block run measures the chain's gain at codes 0, 1, 2, 4, 8 and
       15 in the replayed sample's own session, and the model takes each
       leg's weight from them. The model's 0.1 dB low reading came from
       the offset loop, which still sets about 0.4 dB of the gain at
       450 kHz, and its feed and low-pass now carry their excess poles.
       The tester's 2 mVpp tone reads about 0.14 dB above the small-signal
       gain, so the search's target moved to 30.31 dB. The datasheet
       states the slicer criterion, and ``make ber`` adds a slicer of zero
       threshold that holds its last decision.
     - The project row ``trim_accuracy`` (at most 0.25 dB from 30 dB,
       8 samples at each of tt, ss and ff): at most 0.23 dB in the whole
       run, with the model within 0.02 dB of the transistors and 5 of 24
       samples one code from the nearest. ``model_gain`` at most 0.015 dB.
       ``make ber`` for the curves.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With ``en`` low, vbc at vss turns the start-up's clear device off
       and its pull-up on, so the kick device sinks from pgate, which the
       power-down switch holds at vdd: 4.4 uA at tt and 8.5 uA at ff_cold
       on the built bias with the kick left on.
     - breaks the 1 uA off-current budget
     - A switch on ``en`` (XS4) in series with the kick.
     - ``off_current`` at every corner from a transient: at most 9.1 nA
       (ff_hot) in the whole run of 2026-12-23.
   * - P2
     - The offset loop holds nothing through a power-down, so the chain
       wakes uncorrected. A wake row on the nominal sample would not see
       it.
     - risk to the wake time
     - The ``power`` bench ramps the supply with ``en`` low, so the loop
       starts empty, as after a long power-down, and ``wake_time`` runs
       over 8 mismatch samples at codes 0 and 15.
     - ``wake_time`` at every corner, codes 0 and 15, 8 samples, on the
       output's settling since L10: 0 to 6.8 us (ss_hot) in the whole run
       of 2026-12-23.
   * - P3
     - With ``en`` low both outputs rest at vdd, so the slicer sees zero
       differential and can toggle or hold a stale bit.
     - false wake-up of the receiver
     - The outputs are stated invalid while ``en`` is low and for the
       wake time after it rises, and the chip masks its slicer with a
       delayed ``en``.
     - The README's pin table and the datasheet's power-down section.
   * - P4
     - The trim legs are 1.64, 3.02, 5.27 and 10.19 um and the base leg
       22.1 um, widened on purpose for narrow mirrors, so unit copies
       would fail LVS or change the trim without its rows rerun.
     - risk to LVS and the trim rows
     - Each leg is one finger at its netlisted width, side by side in one
       row and one orientation with a dummy at each end as wide as its
       neighbour, the base leg in the middle.
     - LVS of ``chala_input`` (54 devices match) and the trim rows on its
       extraction in the whole run (``trim_reach_low``,
       ``trim_reach_high``, ``trimmed_gain``, ``trim_accuracy``).
   * - P5
     - With the leaves listed and the top's estimates dropped, every
       corner row would join extracted leaves by ideal wires, while the
       offset loop's sense and return lines load nodes that set the band
       edge and the peaking.
     - rows blind to the top-level wiring
     - ``layout/top_wires.py`` (``make top-wires``) extracts the drawn top
       cell with the blocks taken out and writes ``cells/wires/chala.spice``,
       which ``chala.toml``'s benches attach; CI fails when the committed
       file is not what the drawn top cell gives. ``chala_macro.toml``
       holds the band edge, the peaking, the bit errors and the 40 mVpp
       duty on the flat extraction of the whole macro at tt, ss_hot and
       ff_hot. The first assembly put 42 fF to vss and 33 fF between the
       sides on each side of the offset loop's output pair, and the input
       cell's own edge fell under its row; the loop turned upside down,
       a shield between the sides and smaller pole capacitors fixed it.
       The extracted loads also showed the pairs' two sides unequal by up
       to 3.4 fF, which took ``supply_coupling`` to 279 uV/V; every pair
       is now drawn alike segment by segment (design notes, "Blocks drawn
       and the macro assembled"), and the row gives 11.6 to 24.6 uV/V.
     - The rows of ``signoff run signoff/chala_macro.toml`` (``f_high`` at least 3.21 MHz at ss_hot, ``peaking`` at most 0.10 dB at ff_hot, no bit errors, ``duty_40mv`` 49.76 to 49.90 %, 2026-12-23)
       and ``input_f_high`` in ``chala_input.toml`` (2.77 MHz at ss_cold).

Review of the whole macro's first landing
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L8
     - The trim target (30.31 dB) was set from an expansion read at code 8
       and from the very samples that ``trim_accuracy`` judges; at the
       codes the search ends on the expansion is 0.103 to 0.124 dB, so
       every large error was high (0.231 dB, ss_hot sample 2).
     - the accuracy was shown in-sample only
     - The trim bench's ``aim()`` prints the target that the codes 4 to 8
       call for, from their own step and expansion; on the nominal sample
       at tt, ss_hot and ff_cold it gave 30.298, 30.296 and 30.302 dB, and
       the target is 30.30 dB. ``make trim-held-out`` trims 8 samples of
       another seed at each of tt, ss_hot and ff_cold, never used to set
       the target.
     - ``trim_accuracy`` in CI (at most 0.219 dB in the whole run of 2026-12-23) and the held-out run
       (at most 0.167 dB on 24 samples of seed 2, design notes, "Model and trim"); the tests of
       ``aim()`` in ``tests/test_trim_bench.py``.
   * - L9
     - ``model_gain`` compared at 450 kHz, where the offset loop's poles
       and the high-pass gain were fitted, so it read 0.004 to 0.015 dB by
       construction; the trim law's error was quoted over all 16 codes,
       6 of which it was fitted at; the design notes claimed an agreement
       at 100 kHz and 1 MHz that no bench printed.
     - the model's guard no longer guarded
     - The block runs also take the chain at 150 kHz and 1.5 MHz, which
       no fit uses, and ``model_gain`` takes the worse; ``law_error_db``
       runs over the codes not fitted at; the unbacked claim is gone.
     - ``model_gain`` at every corner (0.064 to 0.089 dB in the whole run of 2026-12-23, against -0.013 to -0.031 dB at 450 kHz); ``law_error_db`` in
       the trim bench's output.
   * - L10
     - All 80 ``wake_time`` figures were the bias start-up on the 2 us
       half-bit grid, because a 40 mVpp burst swamps the offset; ``en``
       was never toggled while running.
     - the "outputs invalid for the wake time" rule rested on no settling
       measured
     - The ``power`` bench raises ``en`` with no input and
       ``wake_time`` takes the output's settling within 25 mV of its final
       value, over 8 samples at every corner and codes 0 and 15;
       ``en_startup`` keeps the nominal start-up; the ``toggle`` bench
       drops ``en`` for 20 us and for 50 ns while a burst runs
       (``wake_toggled``, every corner).
     - ``wake_time`` (0 to 6.8 us over 80 figures), ``en_startup`` (5.1 to 7.5 us) and
       ``wake_toggled`` (3.0 to 5.0 us) in the whole run; the tests of the
       power and toggle figures in ``tests/test_measure.py``.
   * - L11
     - The README put a 5 us wake in a run whose samples ran at tt only;
       the design notes gave 0.17 to 13.4 nA of off current against 0.11
       to 9.1 nA elsewhere.
     - figures cited to the wrong run
     - The README's and the datasheet's tables are written by
       ``doc/characteristics.py`` from one whole run of each
       configuration, named in their first line (``make
       characteristics``), and the design notes cite the same run.
     - ``tests/test_datasheet.py`` for the generator; the tables of the
       run of 2026-12-23.
   * - L12
     - ``supply_coupling`` read as the part's supply rejection, though it
       has no mismatch sample; the LEF gave no pin a direction or use.
     - a user misled
     - Both documents say so; the macro's script sets each pin's class and
       use.
     - ``tests/test_views.py``.
