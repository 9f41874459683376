Design review
=============

The architecture was read against the specification before any design work,
by reviewers who had no part in the plan and worked cases by hand from the
kit's model cards. Each finding below gives the failing case, its severity,
the fix now in the design and the test or run that covers it. Where the cover
is not built yet, the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A weak-inversion PMOS pseudo-resistor saturates near the cell current
       (10.5 nA at 8 MOhm), so in 2 to 20% of cells both inputs collapse and
       the bit follows the readout's own mismatch.
     - blocking
     - Long pfet_01v8_lvt strings in strong-inversion triode, gates on a
       same-size diode replica at 2 to 5 times the cell current, so each
       pseudo-resistor saturates at the tune current and R = Vov/(2 Itune).
     - The read bench prints ``max_drop_mv``, the largest drop of ``ina`` or
       ``inb`` below ``vdda`` over its 16 cells. The offset bench was run
       outside CI at 3 and 30 nA common mode (tt, 8 samples): sigma 0.35 and
       0.30 nA against 0.32 nA at 10 nA.
   * - R2
     - At W 0.42 L 0.15 sigma ln(IA/IB) is about 2.1, and at W 1 L 0.5 it is
       0.28, both outside 0.5 to 0.8.
     - major
     - Entropy devices W 0.42 L 0.45 (sigma ln(IA/IB) 0.54 over the 256 cells
       of the full array, 0.59 over 400 pairs).
     - ``cells`` bench at tt in CI. It was also run at ss_cold and ff_hot
       outside CI (design notes).
   * - R3
     - pfet_01v8 has a threshold near 1.06 V, so a shared ``vpr`` device and
       PMOS switches had no headroom at ss_cold.
     - major
     - No ``vpr``. The pseudo-resistors hang from ``vdda`` through one enable
       switch, the readout's PMOS are pfet_01v8_lvt and the column multiplexer
       gates swing to ``vss`` against lines near ``vdda``.
     - ``ota`` and ``offset`` benches at ss_cold in CI.
   * - R4
     - With the select gates at ``vccd`` the cell drain followed the column
       line while the replica drain sat at its own Vgs, and the bias bench
       left the array unloaded.
     - major
     - The selected row's select line is driven to a cascode level made by
       MSA copies stacked on the replica. The bias bench loads the slice with
       the pseudo-resistors and reads an entropy device.
     - ``cell_bias`` at every corner.
   * - R5
     - ``eq`` fell at cycle 8 and bit 0 had 11 us to settle.
     - major
     - ``eq`` falls at cycle 5 and the reference start-up budget is 4 us.
     - ``read_corners`` at ss_cold at tune code 11, and the ``bit0_settling``
       rows at ss_cold at every tune code (see R15).
   * - R6
     - A large written offset sigma judged no cell, so an inverted read or a
       stuck ``en`` passed.
     - major
     - Goals bound the written sigma against the measured one, ``read_judged``
       needs four judged cells, an operating point that does not converge
       stops the run (the transient fallback is switched off), the read
       rejects an unbiased cell and ``wake_us`` comes from the latch's
       decision.
     - The rows and goals in every CI run, and ``tests/test_read_post.py``.
   * - R7
     - Only the reduced array existed, so row drivers, their leakage and the
       row decode were never simulated.
     - major
     - ``tp_array`` is the full 16 x 16 netlist and ``tp_array_slice`` the
       reduction, both written by one generator from the same leaves.
     - ``cells`` bench on two rows of the full array, ``powerdown`` bench on
       the full array.
   * - R8
     - Noise at 2% and leakage mismatch at 70 C gave a 1.33% error rate,
       over the 1% budget.
     - major
     - Noise and leakage each held to 1% of the cell sigma, with the input
       capacitor sized against noise and settling.
     - The model rows: worst error rate 0.69 to 0.79% (CI run of commit
       298f1bf), so the noise budget is missed, with the 2% limit met.
   * - R9
     - Re-reading at single conditions misses the temperature and supply
       combinations.
     - major
     - The model re-reads at the four combinations too, with a cross term
       from a 70 C, 1.62 V block run.
     - The ``ber`` row, with all four combinations read and the cross
       term checked against transistors by ``model_agreement`` at ss_cold
       and ff_hot.
   * - R10
     - A short ``wake`` pulse was missed, a ``wake`` held through reset
       started a read, and a late ``challenge`` change mixed rows.
     - minor
     - ``wake`` must stay high two clock periods, the edge detector is armed
       only after ``wake`` was low since reset, a wake during ``busy`` is
       ignored and ``challenge`` is sampled once at the start.
     - ``sequencer_bench`` (cocotb: short pulses, wake through reset, a
       challenge change, wakes during ``busy``) and ``sequencer_reset``. The
       read bench exercises the normal sequence.
   * - R11
     - A fault aimed at a read row reruns six read transients and breaks the
       CI time.
     - major
     - The planted circuit fault aims at the ``ota`` bench.
     - CI time and the ss_cold read transient's CPU time, recorded in the
       design notes.
   * - N1
     - Kind-analog configurations were thought to need a locked limits file.
     - not a fault
     - None needed.
     - None.

Second review of the plan
-------------------------

Two cases were worked through the plan by hand after the first circuit
landed, and both held.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - At tune code 00 the pseudo-resistors saturated at twice the cell
       current (20 nA). About one cell in 400 has both branches above that,
       so both inputs slide towards ``vss``, the OTA cuts off and the bit is
       arbitrary. The read bench hid it, because its loaded operating points
       clamped both currents near 20 nA and the cell left the judged set.
     - major
     - The tune range is 4, 5, 6 and 7 times the cell current (four fixed
       units and 1 + 2 switched). The read bench takes the branch currents
       with ``eq`` high, so that the pseudo-resistors load nothing, and prints
       the largest branch current, the saturation current of the code in use
       and their ratio.
     - ``pseudores_saturation`` on the drawn pair alone (saturation at code
       00 over the 10 nA unit, at least 3.5), and the ``read_saturation`` and
       ``read_tune_*`` rows at ss_cold and ff_hot at every tune code.
   * - P2
     - The pseudo-resistor gate ``vg`` was left at ``vdda`` by power-down and
       only the tune current pulled it down, so at low codes bit 0 was
       latched while ``vg`` and the inputs were still moving (see R15).
     - major
     - ``vg`` is held at ``vss`` while powered down. At wake the replica
       charges it from below with its full overdrive, and only the last
       tenths of a volt settle with the replica's own time constant.
     - The ``bit0_settling`` rows at ss_cold at every tune code.

Review of the first circuit
---------------------------

The landed netlists and benches were read, and short runs of the landed
benches were made at the three corners, at crossings, at the sf and fs
corners, at other mismatch seeds and at every tune code.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R12
     - The equalise switches (pfet_01v8, L 0.15) leaked 0.06 to 0.42 nA into
       the inputs at ff_hot with ``eq`` low, which is drift between
       enrolment at 27 C and a read at 70 C.
     - major
     - The three switches are drawn at L 0.5. The drift bench, run on 12
       samples at ff_hot, gives the offset's drift from 27 C to 70 C.
     - ``readout_offset_drift`` (sigma over 12 samples at ff_hot, at most
       0.055 nA, which is 1% of the cell sigma).
   * - R13
     - The latch alone decided wrongly at 1 mV with a 20 ns largest step,
       and the read bench was right only because digital events happened to
       place breakpoints across the latch clock edge.
     - minor
     - The read bench places breakpoints every 200 ps from 1 ns to 9 ns
       after each clock edge that raises ``latch_clk``, and its
       post-processing fails the run when a ``latch_clk`` rise does not come
       within the first 4 ns of its window.
     - ``latch_decisions`` on the drawn latch alone (five decisions of a
       1 mV input at every corner, four of them from the opposite state),
       and every read run.
   * - R14
     - The bias bench judged start-up on the two ``en`` edges only, so a
       reference that needed 9 us after a supply ramp passed.
     - minor
     - ``startup_us`` is the slowest of the supply ramp and the two ``en``
       edges.
     - ``reference_startup`` at every corner.
   * - R15
     - At ss_cold and tune code 00, ``vg`` was still tens of millivolts
       above its final level at the first latch clock, and bit 0's input
       difference was 1.6 to 2.0 times its settled value. ``wake_us`` cannot
       show this, because it is the sequencer's fixed count.
     - major
     - The fix of P2. The read bench also prints ``bit0_settling``: bit 0's
       input difference 10 ns before its latch clock against the settled
       difference from an operating point of the same sample, as a share of
       that difference or of three offset sigmas across the pseudo-resistor,
       whichever is larger.
     - ``bit0_settling``, ``bit0_settling_tune`` and
       ``bit0_settling_tune_10`` at ss_cold, at most 0.1.
   * - R16
     - With ``vdda`` at 1.62 V and ``vccd`` at 1.98 V the logic supply
       current during a read rose from about 5 nA to 19 to 34 nA.
     - minor
     - The path is the kit buffer that carries ``q`` into the logic: its
       input high is ``vdda``, 0.36 V below its own supply, so its input
       stage conducts (40 nA for one buf_2 at ff and 70 C from an operating
       point). No level shifter is added. The datasheet requires ``vccd``
       to equal ``vdda`` and says why.
     - Both split-supply cases are in the crossing runs (design notes).

Review of the changed plan
--------------------------

The plan with the changes above (tune range 4 to 7 units, gate held at
``vss`` while powered down, equalise switches at L 0.5, the new read figures
and rows, the drift bench and the drawn readout core) was read against the
specification alone by a reviewer who had no part in it. Cases were worked
by hand from the kit's model cards and with short decks of the reviewer's
own (ideal current sources for the cells).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - C1
     - The plan fixed only W/L (1/150) of the pseudo-resistors. At W 1 um
       the gate node's time constant is about 20 us and ``bit0_settling``
       is 0.35 at ss_cold and code 00. At 0.42 x 63 um the error is 0.9%.
     - blocking (plan text)
     - The strings are W 0.5 um, L 5 x 15 um, as the datasheet's block table
       gives.
     - ``bit0_settling`` rows at ss_cold at every tune code.
   * - C2
     - A diode replica with its gate held at ``vss`` and its source on
       ``vdda`` draws 547 nA at ff, 1.98 V, 70 C.
     - blocking (plan text)
     - The replica's source is on the same enable switch as the strings, as
       in the netlist, so nothing conducts while powered down.
     - ``powerdown_current`` at every corner and at the crossings.
   * - C3
     - The spread of ln I grows as 1/T, so the three-sigma branch current
       is 3.5 (kit) to 4.05 (plan's 0.6 spread) nominal currents at 0 C,
       against 4 units at code 00.
     - major
     - The range stays at 4 to 7 units. The array's own spread at ss_cold
       (``cells`` bench at the crossings, ln-ratio rms 0.52 to 0.62 over
       two samples) puts the three-sigma branch at 3.0 to 3.7 units. The
       block row is raised from 3.5 to 3.7 units. Six to nine units would
       lower the resistance by a fifth and raise the offset and noise as
       currents (C5), so it was not taken.
     - ``pseudores_saturation`` (at least 3.7 units at code 00) and the
       ``read_saturation`` rows.
   * - C4
     - The read bench's saturation figure is the code's unit count times
       the reference's tune output, so a broken string or a stuck tune
       switch would pass it.
     - major
     - The pseudo-resistor bench now holds both inputs in saturation at
       every code and compares each code's current with its unit count.
       The read figure is described as nominal.
     - ``pseudores_tune_codes`` (within 10% at every code).
   * - C5
     - .noise of the pair at ff, 70 C, code 11 gives 43 pA rms across
       4.54 MOhm, and the entropy devices' shot noise adds 44 pA, which
       together make 1.13% of the cell sigma against the 1% budget, an
       error rate near 0.5% from noise alone.
     - major
     - The model's noise run includes the read path's cell, so the entropy
       devices' shot and flicker noise are counted. No capacitor change:
       flicker of the entropy devices is 74 to 83% of the noise, and a
       larger capacitor lowers only the rest. The noise is 1.3 to 1.5% of
       the cell sigma and the 1% budget is missed.
     - The model's ``ber`` row: 0.69 to 0.79% against 2% (CI run of commit
       298f1bf). The 0.5% stretch stands in ``signoff/pending`` as out of
       reach.
   * - C6
     - The plan named no tune code for the ``offset`` and ``drift`` benches.
       The offset as a current scales as 1/R, which is 1.5 times larger at
       code 11 than at code 00.
     - minor
     - Both benches run at code 11, the lowest resistance, so every code's
       read is judged against the largest offset sigma.
     - ``readout_offset_sigma`` and ``readout_offset_drift``.
   * - C7
     - The drawn areas were thought to add up to 6821 um2.
     - not a fault
     - None. signoff's own sum of 2047.6, 4584 and 188.56 um2 is 6820.1 um2.
     - ``readout_core_area_um2``.
   * - C8
     - The model bench's readout deck swept -3 to 3 nA at each of six
       conditions, and ngspice fell back to dynamic gmin stepping at most
       points. One run took 2.2 min of CPU alone and about 12 min under an
       eight-way load, so six runs plus a fault's six reruns would have
       added about 144 CPU-min to a CI of 139.
     - blocking
     - One coarse sweep at enrolment finds each readout's crossing, which
       becomes that readout's own centre. Every condition then sweeps only
       0.3 nA either side, where the outputs stay linear. The iteration
       limits are raised so that operating points need no gmin stepping,
       temperature and supply change in place without a reset, which would
       expand the netlist again, and the model runs four readouts.
     - CI time, recorded in the README with the run.
   * - C9
     - The noise of the column-0 cell (IA 18.1 nA, IB 8.1 nA in one tt
       sample) was given to every cell. Flicker of the entropy devices is
       86% of the variance and grows with IA^2 + IB^2, so the error rate
       depended on which cell sat in column 0 (1.03% against 0.70% with
       each cell's own noise).
     - major
     - The noise run splits each condition's noise into the entropy
       devices' flicker, their shot and thermal noise, and the rest. The
       model scales the first with IA^2 + IB^2 and the second with IA + IB
       of each drawn cell.
     - ``test_noise_scales_with_each_cell``; the model rows.
   * - C10
     - Flicker noise integrated from 1 Hz describes two reads less than a
       second apart, not a read years after enrolment (ln(122 kHz / 1 Hz) =
       11.7 against 33 for ten years).
     - major
     - The noise run starts at 1/(2 pi x 10 years) = 5.0e-10 Hz, and every
       output of the model names that retention time and labels the noise
       an estimate from .noise.
     - The model's printed label and ``noise_estimate_na``.
   * - C11
     - Zero-mean fits of the cell log-ratio and the readout offset turn any
       systematic offset into chip-to-chip spread, so FHD and entropy read
       0.500 and 1.000 whatever the circuit does.
     - major
     - Both means are fitted and drawn, and printed with their standard
       errors (``cell_ratio_mean``, ``offset_mean_na``).
     - ``test_a_common_offset_lowers_the_distance``, and the planted fault
       ``cell_unequal_lengths``, which must fail ``fhd``.
   * - C12
     - The agreement compared the transistors' amplifier input with the
       pseudo-resistor fits fed the same run's currents, so it could pass
       while the model's temperature and supply terms were wrong. The
       model's readout offset sigma (0.16 to 0.44 nA over eight readouts) is
       also not held against the offset bench's 0.469 nA.
     - major
     - The 16 cells of the agreement run are measured at the six conditions
       and carried to the corner's own supply and temperature through the
       model's weights, so ss_cold and ff_hot test the extrapolation and
       its cross term. No goal ties the two offset figures. The model's
       offsets come from operating points without the latch or the release
       of ``eq``, and the error rate depends on the offset's drift, not its
       size.
     - ``model_agreement`` at every corner. The offset difference is an
       open point in the design notes.
   * - C13
     - With the wake stages held high until the synchronised reset
       released, a ``wake`` that rose up to three clock periods after
       ``rst_n`` was taken as held through reset and started nothing
       (Icarus, ``rst_n`` released 10 ns after an edge, wake 1.0 to 2.6 us
       later).
     - major
     - The wake stages reset from ``rst_n`` itself, so only a ``wake`` that
       rises before the first ``clk`` edge after ``rst_n`` counts as held
       through reset. The datasheet states the rule.
     - ``wake_soon_after_reset`` in the sequencer testbench (0.5, 1.3 and
       2.6 us after ``rst_n``).
   * - C14
     - The plan said the registers leave reset on the second edge after
       ``rst_n`` rises. They first capture on the third.
     - minor
     - The datasheet's timing section gives the third edge.
     - ``reset_during_read`` and ``wake_soon_after_reset``.

The reviewer's cases that held: the strings saturate at exactly the tune
current (40.0 nA at ss_cold and ff_hot), the tune mirror units keep 0.38 V
at code 11 at ss, 1.62 V and 0 C, a column step is settled within 0.1% by
the next latch clock, the equalise switch leaks 0.35 pA at ff and 70 C, a
three-sigma branch at code 00 and ss_cold drops about 270 mV and the OTA
input pair keeps its headroom, and ``judged_bits`` falls under 4 with a
probability under 0.1%.

The review of the changed plan (the replica as its own leaf, the sequencer's
reset synchroniser and wake handling, and the error-and-noise model) found C8
to C14. Its cases that held: a ``wake`` held high through reset starts
nothing, any ``wake`` pulse that spans a ``clk`` edge is caught, an edge in
each of the last three ``busy`` cycles is ignored and edges 0.2, 1.2 and 2.2
us after ``busy`` falls each start a read, the timing table matches the RTL,
``rst_n`` asserted during a read clears every control at once, the bilinear
cross term errs in proportion to the log-ratio and so flips no bit, eight
readouts bound the drift's share of the noise to 0.1% (the model now runs
four, which the error rate barely feels, because the drift is under 0.01 nA
against a noise near 0.07 nA), and a single noisy enrolment read counts both
reads' noise.

Review of the drawn readout and the model
-----------------------------------------

The landed model, benches, netlists and layout plots were read, and short
runs were made by a reviewer who had no part in them: the ``model`` bench at
tt, the ``offset`` bench at the three corners, a swept copy of the offset
bench on 24 seeds, mismatch-free copies of the offset and drift benches, and
18 extracted reads at unused seeds, at sf and fs and at tune code 00. No
judged cell of 231 was read with the wrong sign.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R17
     - The model centred every chip on the sample means of its four
       readouts and its cells. At tt, sample 1, a mean offset of 0.375 nA
       made 54.1% of all bits ones (entropy 0.99525), while the extracted
       readout without mismatch has no offset.
     - major
     - The cell log-ratio, the common current and the readout offset at
       each condition come from mismatch-free copies of the same decks
       (the corner header with ``MC_MM_SWITCH=0``): one row of cells, one
       readout and one latch. The samples give only the covariances. The
       model prints the nominal and sample means side by side
       (``cell_ratio_nominal``, ``offset_nominal_na``,
       ``offset_sample_mean_na`` with its standard error).
     - ``test_the_nominal_run_sets_the_systematic_part`` (a population
       whose sample means sit off a zero nominal run draws chips with
       50 +/- 1% ones) and ``test_a_nominal_offset_moves_every_chip``. The
       ``fhd`` and ``entropy_stretch`` rows at every corner: entropy 0.99997
       to 0.99998 and FHD 0.49998 to 0.50000 (CI run of commit 298f1bf).
   * - R18
     - Four readouts gave the offset sigma three degrees of freedom (0.16
       to 0.30 nA against the ``offset`` bench's 0.469 nA) and left the
       latch out.
     - minor
     - Sixteen readouts in four decks of four, and sixteen latches in two
       decks of eight, each driven like the amplifier's outputs (5 MOhm and
       130 fF a side about the amplifier's own output common mode). Each
       latch's threshold is bisected at every condition with short
       transients, and each readout's offset is the input difference at
       which its amplifier's output equals its latch's threshold.
     - The model prints ``offset_sigma_na`` and ``offset_sigma_error_na``:
       0.435 +/- 0.079 and 0.294 +/- 0.054 nA at tt against 0.469 +/- 0.069
       nA from the bench's 24 samples (CI run of commit 298f1bf). The design notes
       give the comparison.
   * - R19
     - Two offset draws of about 30 read within 1e-4 nA of zero (offset
       bench seed 1, model sample 2 readout 2).
     - minor
     - None needed. ``make draws`` prints the input pair's threshold draws
       of four amplifiers in one deck at seeds 1 to 8: none of 128 repeats,
       their spread is the kit's, and no two seeds or instances correlate
       beyond chance. The seed-1 offset is one draw seen in every bench
       whose instances come in the same order.
     - The ``draws`` run, recorded in the design notes.
   * - R20
     - The error rate's noise estimate did not say what ``.noise`` leaves
       out.
     - minor
     - The datasheet states it beside the error rate: random telegraph
       noise of the 0.19 um2 entropy devices, the flicker law's
       extrapolation nine decades below 1 Hz and the latch's own noise.
     - Datasheet, PUF statistics.

Review of the changed plan: model statistics
--------------------------------------------

The plan's sections on the model, the enrolment mode and the drawn macro
were read against the specification alone by a reviewer who had no part in
them, with short decks of the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R21
     - Small decks of one sample all include the same header with one
       ``.option seed``, so they repeat the same draws (two decks of four
       nfets at seed 1 gave identical currents).
     - major
     - Every deck of the model gets its own copy of the header, with the
       seed 1000 x (sample's seed) + deck number + 1, clear of every
       bench's own seeds. The model fails when two decks return the same
       offsets or thresholds.
     - ``test_every_deck_gets_its_own_seed``,
       ``test_a_header_without_one_seed_or_with_no_mismatch_fails`` and
       ``test_repeated_draws_fail``, and the check in every model run.
   * - R22
     - The model's readout deck gave a drift from 27 C to 70 C of 0.004 to
       0.009 nA against the ``drift`` bench's 0.025 nA at ff, and a smaller
       offset sigma than the ``offset`` bench.
     - minor
     - The bias was in the drift bench. It extrapolated a line through two
       operating points at zero and 0.5 nA, and the amplifier compresses
       beyond 0.5 nA, so an offset of 0.55 nA read as 1.07 nA and its
       drift doubled. The bench now interpolates a sweep 0.005 nA fine
       about the crossing: 0.0129 nA over the same 12 samples. The model's
       decks now include the latch (its share is 0.042 to 0.048 nA rms).
     - ``readout_offset_drift`` at ff_hot and the model's
       ``offset_drift_hot_sigma_na`` with its standard error: 0.0111 +/-
       0.0020 and 0.0093 +/- 0.0017 nA at ff_hot, of which the amplifier
       alone gives 0.0097 and 0.0076 nA (CI run of commit 298f1bf).
   * - R23
     - Leaf LVS cannot see a tile mirrored in alternate columns that swaps
       ``bla`` and ``blb``.
     - major
     - The abutted array, with its row drivers, multiplexers and replica, is
       drawn as one GDS and is the only cell of
       ``signoff/tattlepair_array.toml``, where ``signoff`` runs its DRC and
       its LVS against ``spice/tp_array.spice`` with the leaves'
       schematics. The tile is mirror-symmetric and MA and MB are
       identical, so a tile mirrored left to right is the same geometry, and
       a ``bla``/``blb`` swap within a column is the same netlist, which no
       LVS can see and which changes no cell's wiring. The planted fault
       therefore places one column's tiles upside down. The tile's row
       lines are not placed symmetrically about its middle, so the flipped
       tiles miss their rows' lines and cut ``rb``, ``rs`` and ``vss`` at
       that column.
     - The array's LVS (1252 devices and 38 ports match) and the planted
       fault ``array_flipped_column``, which it catches.
   * - R24
     - On a fresh clone with an empty HOME, ``make read`` stopped at
       ``make layout`` for want of gdstk, because only ``.ci/run`` made the
       project's virtual environment.
     - minor
     - The Makefile makes ``.venv`` from ``requirements.txt`` on first use
       and puts it ahead of every recipe's ``PATH``; ``.ci/run`` calls
       ``make venv``.
     - ``make read`` run first on a fresh clone with an empty HOME
       (design notes, First command).

The same reviewer's cases on the enrolment mode held, and the built mode
covers each of them. The off switches' leakage into the inputs is the
``margin_leak`` row of the margin leaf alone (2.8 pA at ff_hot against
20 pA, switches at L 0.5). Settling in the margin slots is the
``margin_settling`` row (0.3% of the step 19 us after the first margin edge
at ss_cold and tune code 00, against 0.1), run with ``enrol`` rising with
``en`` as the sequencer drives it. Both are extracted figures of the CI run
of commit 3f4514e. The mode changes (``enrol`` toggled
between reads, a wake and a reset during an enrolment read, a plain read
after one) are tests of the sequencer's testbench. Saturation was not given
a row of its own: the margin adds at most 0.62 nA (ff_hot) to a branch that
the read's saturation rows hold at least 3.13 times below the
pseudo-resistors' saturation current (ss_cold, tune code 00, CI run of
commit 3f4514e), which leaves about 3.0.

Review of the honest statistics
-------------------------------

The model's seeds and chip draws, its entropy, the README and the pending
list were read against the CI run of the drawn macro, and eight tests of
NIST SP 800-22 rev 1a, the set of the reference paper's randomness table,
were run on the enrolled model chips. The findings and what covers them:

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R25
     - One readout offset a chip, 0.06 to 0.09 of the cell sigma, biased
       all 256 of its bits: the share of ones spread from chip to chip 1.25
       to 1.47 times as widely as independent bits, and block frequency and
       cumulative sums failed the acceptable proportion of SP 800-22 section
       4.2.1.
     - major
     - Every read slot is offset-cancelled in two halves: ``tp_swap``
       between the column multiplexer and the pseudo-resistors, and
       ``tp_oos`` between the OTA and the latch, driven by the sequencer.
       The ``offset`` bench still measures the offset before cancellation.
     - The ``residual`` bench's sigma rows and their goals at 0.015 of the
       cell sigma (tt, ss_cold, ff_hot), ``read_residual_wrong``,
       ``ones_share_spread_ratio`` at most 1.10 and the ``nist_*`` rows,
       printed beside fair bits.
   * - R26
     - Every model run drew its chips from one seed, so corners and samples
       read nearly the same chips.
     - major
     - The chip seed is derived from the sample's mismatch seed and the
       corner's name. Each model figure that is a mean over chips is
       printed with its standard error.
     - ``test_chip_seeds_are_fixed_and_differ_between_corners_and_samples`` in the model's
       tests, and the ``_error`` figures of every model run.
   * - R27
     - The README counted the error-rate stretch's attempts as three in one
       place and four in another.
     - minor
     - One count, the design notes' four.
     - The README.
   * - R28
     - The pooled entropy cannot see a chip's lean, so the stretch row read
       met while each chip's bits carried less.
     - major
     - ``model.entropy`` is the mean over 11,200 chips of each chip's
       entropy of its share of ones, with the binomial loss of 256 fair
       bits added back, and ``entropy_pooled`` is printed beside it.
     - ``entropy_stretch`` at every corner, and the model's tests of fair and
       leaning chips.
   * - R29
     - At tt the agreement row could not fail for an error in the
       population's read.
     - minor
     - The agreement is also taken at 0 C and 1.98 V, which the model only
       extrapolates.
     - ``model_agreement_extrapolated`` at every corner. It catches an error
       of the weights only where it moves IA - IB by more than about 15%
       (design notes, Agreement at an extrapolated condition).

Review of the changed plan: offset-cancelled read
--------------------------------------------------

One fresh reviewer, given only the specification and the plan with its new
section on the offset-cancelled read, worked its cases with short decks of
its own (a rough readout with a single-stage OTA, storage capacitors of
117 fF and a StrongARM latch), not with the project's netlists. Its
figures below are from those decks. The findings and what the project did:

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R30
     - The first half's unsettled share, 9 us after ``eq``, misses the
       plan's 0.15 at tune code 00: 0.16 at ss_cold and 10 nA, 0.20 at ss
       and 70 C, 0.30 at 14 nA, because the pseudo-resistors' differential
       resistance at code 00 is 11.5 to 15.8 MOhm.
     - major
     - Confirmed on the project's extracted leaves, where the OTA's output
       pole loaded by the storage capacitors adds to it (0.316 at ss_cold).
       The reviewer's fix, a lowest tune code of three units' worth more
       current, changes the tune range that the pseudo-resistor rows hold
       and was not made. The storage capacitors were cut to about 90 fF.
       The row stands as out of reach, and the residual that the share
       leaves is measured directly.
     - ``first_half_unsettled`` (unmet, out of reach) and the residual
       sigma rows.
   * - R31
     - The residual budget of 0.015 of the cell sigma is filled by the
       latch's offset over the realised gain alone (0.0139 to 0.0167 in
       the reviewer's decks), before the unsettled share and the switches'
       charge.
     - major
     - None needed for the drawn design. Its gain at the latch's inputs is
       about 0.47 V/nA, and the residual bench, which bisects the whole
       two-half read with the drawn latch, gives 0.015 nA at tt against
       0.090 nA.
     - The residual sigma rows and goals at the three corners.
   * - R32
     - Bit 0's stored half has 6 us after its five-cycle ``eq``, so its
       residual is larger than the other bits'.
     - major
     - Not changed: the plan keeps the first bit 21 to 22 us after the pin.
       The ``bit0_settling`` rows show the short halves and stand as out of
       reach. Bit 0's decision is judged in every read.
     - ``read_residual_wrong`` and ``read_corners`` at every corner, and the
       ``bit0_settling`` rows (unmet, out of reach).
   * - R33
     - No block drives ``vcm``. At ``vdda`` - 0.25 V the latch side swings
       to 0.4 V above ``vdda``, which forward biases the reset pfets' drains
       and overstresses the latch's gates.
     - major
     - ``tp_oos`` makes its own level from two stacked nfet diodes while
       ``oos`` is high (0.74 to 0.91 V), and draws nothing while ``oos`` is
       low. The latch side stays between 0.03 and 1.63 V in reads at
       ss_cold and ff_hot.
     - ``oos_level`` (0.6 to 1.1 V at every corner) in the readout
       configuration, and the reads' waveforms (design notes, Latch side
       above the supply).
   * - R34
     - No bench measured the residual, and its CPU time was not budgeted.
     - minor
     - The ``residual`` bench bisects the whole slot on extracted leaves
       (24 samples at tt, 8 at each extreme), and the planted fault
       ``oos_reset_controls_crossed`` lands on its four-sample bound row.
     - ``residual_offset_bound`` and the fault; the bench's time is in the
       design notes' run times.
   * - R35
     - The slot table did not give ``oos`` and ``swap`` for the enrolment
       mode's margin reads.
     - minor
     - Each of the three reads of a column is a full two-half slot, and the
       margin current is sunk on the column side of the swap, so it swaps
       with the cell.
     - The sequencer testbench's schedule checks of both modes, and the
       ``enrol`` rows at every corner.
   * - R36
     - The power rows named the macro's supply; their decks measure five
       blocks' ``vdda`` and, in a read, no sequencer logic.
     - minor
     - Both rows name what their decks include.
     - ``powerdown`` and ``read`` benches.

The reviewer of R30 to R35 found no fault in the OTA's input range, in an
overlap of ``swap`` and ``swap_n`` (about 0.001 of the cell sigma) or in the
memory of the previous bit in its own 16-slot run. It could not work the
OTA's phase margin with the storage capacitors or the new controls' states in
power-down, which the plan did not give. The project's sequencer holds
``swap`` and ``oos`` low outside a read and in reset.
