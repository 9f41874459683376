Design notes
============

Each entry records a design failure met while building the macro, its cause
and its fix. Figures name the run that made them.

Sequencer co-simulation
-----------------------

Icarus port width
   The Icarus interface of d_cosim (``ivlng``) dropped every port wider than
   32 bits and the run hung at time zero. The sequencer's 38 outputs are
   now carried in ports of at most 32 bits.

Icarus model not reusable
   The Icarus model runs once per circuit, so the 16 operating points before
   the read transient left the sequencer without ports ("This VVP simulation
   has already run and can not be reused"). The sequencer is now compiled by
   Verilator through ngspice's ``vlnggen``, whose model survives several
   analyses. ``vlnggen`` reorders ports, so the bench wrapper
   ``benches/tp_sequencer_cosim.v`` carries every pin in one input and one
   output vector, listed most significant bit first in the deck.

Registers start at zero
   Verilated registers start at zero and the asynchronous reset acts only on
   its falling edge, so with ``rst_n`` low from time zero every column select
   was active at the operating points. The bench now drives ``rst_n`` high,
   then low, and the operating points override every control line instead of
   relying on the sequencer's reset state.

Device names in loops
   ngspice takes the dot after ``$col`` as part of the variable's name, so
   ``@m.x...xc$col.xma...`` read nothing. The read bench writes ``{$col}``.

Wake held high through reset started a read
   The wake synchroniser's stages reset to zero, so with ``wake`` high
   through reset the first clock after ``rst_n`` rose saw a rising edge and
   started a whole read (the sequencer testbench, three failed checks). The
   stages now reset high, from ``rst_n`` itself, so only a ``wake`` that
   rises after the first ``clk`` edge following ``rst_n`` is caught.

Late wake edges started a second read
   An edge that reached the pin in either of the last two ``busy`` cycles
   left the synchroniser after ``busy`` had fallen and started a new read,
   against the rule that an edge during ``busy`` is ignored. The edge
   detector now also ignores edges while a two-stage history of ``busy``
   holds a one. The testbench holds ``wake`` high from each of the last
   three ``busy`` cycles.

Reset release not synchronised
   ``rst_n`` went straight to every register, so its release had to meet
   recovery and removal against ``clk``. It now passes a two-flop reset
   synchroniser: asserted at once, released on the second ``clk`` edge, so
   the registers first capture on the third.


Array
-----

Cell spread too low at L 0.5
   The plan expects sigma ln(IA/IB) near 0.6. A 400-pair sweep gave 0.54 at
   L 0.5, 0.59 at L 0.45 and 0.65 at L 0.4, and the full array's 256 cells
   gave 0.49 at L 0.5. The entropy devices are now L 0.45 (0.54 over the
   array's 256 cells), which stays within the plan's range and keeps the
   devices in weak inversion three sigmas above the median.

Vectors lost between operating points
   Vectors created with ``let`` after the first ``op`` of the cells bench were
   no longer found once the next analysis had made a new plot. They are now
   created before the first analysis.

Reference
---------

Start-up failed on a supply ramp
   The first start-up branch injected current into the NMOS gate line and was
   reset by ``en``. With ``en`` tied high during a supply ramp its sense node
   followed ``vdda`` through capacitance and the core stayed at zero current
   (0.1 pA in the entropy device), and it took 3.5 us when it did start. The
   start-up now pulls the PMOS gate line down from a node precharged while
   ``en`` is low, releases once the NMOS gate line conducts, and a MIM
   capacitor to ``vdda`` with an lvt leak pull-up keeps the zero-current
   state from being a DC solution.

Ringing in supply currents
   The trapezoidal rule rang on the supply current samples by about 25% while
   the device currents were steady. The bias and power-down benches use
   ``method=gear``.

Latch metastable after a supply ramp
   In the power-down transient the SR outputs stayed at mid-rail after a
   symmetric supply ramp and drew 87 uA at ff_hot. The bench now loads
   ``q`` with an estimated 2 fF sequencer input and limits the step to
   100 ns.

Cell current late with ``eq`` low
   With ``eq`` held low from ``en``, ``outa`` collapsed to about 0 V until the
   pseudo-resistor gate settled and the cell current arrived about 20 us
   late. The bias bench follows the wake sequence, with ``eq`` high for the
   first 5 us.

Readout
-------

Common-mode loop margin
   The common-mode loop had 50 deg of phase margin, because its second pole
   at the differential-difference pair's output sat near the unity crossing.
   130 fF of MIM on each OTA output gives 71 to 80 deg over the corners.

Offset read through unsettled inputs
   The first input pair (W 20 L 4) added about 860 fF to each input through
   its gate capacitance and the overlap Miller effect, so the input time
   constant was about 6 us and the bisected offset came out 1.7 times the DC
   offset. A W 4 L 4 pair brings the time constant to 3.1 us at tune code 11,
   and the loads moved to L 8 to keep gain and offset.

Latch resolved to the wrong side
   With ordinary time steps through the 1 ns clock edge, ngspice resolved the
   StrongARM to the wrong side even with 300 mV at its inputs. With steps of
   5 ps or less it is always right. The offset bench places a breakpoint every
   50 ps for 3 ns at the clock edge, and is then right down to 0.3 mV at
   every corner. The read bench takes its edges from the sequencer and kit
   buffers, whose event breakpoints keep the steps short there; its bits
   disagreed with the sign of IA - IB only for cells within 0.14 nA of zero
   (``signoff sim signoff/tattlepair.toml read --corner tt --samples 4``).

First decision followed the SR state
   The NAND SR latch loaded the two StrongARM outputs unequally, so the first
   decision depended on the latch's previous state. Inverters now buffer both
   outputs.

Metastable SR latch
   A metastable SR latch drew 30 to 90 uA. A wider pull-down on ``q`` makes a
   supply ramp settle with ``q`` low. A DC operating point can still land on
   the metastable point until the first clock.

Latch leakage
   The L 0.15 pfets of the static gates leaked 83 nA at ff_hot when powered
   down. At L 0.5 the latch leaks 0.08 nA.

Input settling at the highest resistance
   Each input carries about 650 fF, a third of it the MIM. With the first
   tune range (2 to 5 units) the time constant was 3.1 us at code 11 and
   8.1 us at code 00 at ss_cold, so code 00 could not settle within the
   12 us budget. The range is now 4 to 7 units (below), which brings the
   highest resistance down to about that of the old code 11.

Tune code 00 clamped the largest cells
   At code 00 the first pseudo-resistors saturated at 20 nA, twice the cell
   current, so a cell with both branches above that had no settled input
   and its bit was arbitrary. The read bench did not show it, because its
   operating points were taken with the cells loaded and the clamped
   currents looked equal. The tune range now starts at four units (four
   fixed tune mirrors and 1 + 2 switched), and the read bench takes the
   branch currents with ``eq`` high.

Pseudo-resistor gate late at wake
   Power-down left ``vg`` at ``vdda`` and only the tune current pulled it
   down, so at code 00 and ss_cold ``vg`` was 1.28 V at the release of
   ``eq`` against 0.70 V settled, and bit 0 was latched on moving inputs.
   ``vg`` is now held at ``vss`` while powered down. At wake the replica
   charges it from below, overshoots by about 0.16 V while the reference
   starts, and then settles with a time constant near 3.3 us, so at code 00
   and ss_cold it is 0.09 V high when ``eq`` falls and within 2 mV at the
   latch clock. These figures come from a short transient of the reference
   and the pseudo-resistors alone (a scratch deck, not kept, with
   ``signoff sim`` at ss_cold on the schematic). The read bench now prints
   ``bit0_settling``.

Equalise switches leaked when hot
   At L 0.15 the three equalise switches leaked into the inputs at ff_hot
   with ``eq`` low. The drift bench (operating points at 27 C and 70 C on
   the same sample, ff process) gave a drift sigma of 0.035 nA over 6
   samples with L 0.15 and 0.018 nA with L 0.5. What remains is the OTA's
   offset voltage over the pseudo-resistance, which changes with
   temperature (``signoff sim signoff/tattlepair.toml drift --corner ff_hot
   --samples 12`` on the schematic: 0.016 nA).

Split supplies
   With ``vdda`` at 1.62 V and ``vccd`` at 1.98 V the kit buffer that
   carries ``q`` into the logic sees an input high 0.36 V below its own
   supply, and its input stage draws about 40 nA at ff and 70 C (operating
   point of one buf_2). ``vccd`` must equal ``vdda``.

Drift bench extrapolated through the origin
   The drift bench took the offset at each temperature from two operating
   points, at zero and at a 0.5 nA step, and extrapolated the line through
   them. The amplifier compresses beyond 0.5 nA, so an offset of 0.55 nA
   read as 1.07 nA, and because the compression changes with temperature
   the drift of large offsets read about twice its size: 0.0254 nA sigma
   over 12 samples at ff_hot, against 0.0129 nA from swept crossings of the
   same samples. The bench now sweeps 3 nA either side in 0.25 nA steps,
   centres a second sweep 0.05 nA either side in 0.005 nA steps on the
   crossing, and interpolates there. The model had met the same failure
   earlier (below, Offset from two points read high).

Error-and-noise model
---------------------

Saved device currents out of place
   ``.save`` of the 512 entropy-device currents and ``write`` of the
   operating point gave values that matched no device (one cell read 5.48 nA
   where ``print`` gave 7.13 nA in the same deck). The cell run now prints
   the currents.

Tune output loaded from the wrong side
   The first cell deck loaded the reference's tune output with a pfet
   diode, but the output sources current into the pseudo-resistors' nfet
   input, so it sat at ``vdda`` and the cells ran at a median of 5.7 nA
   against 9 nA in the read. An nfet diode of the pseudo-resistors' input
   size replaced it.

Reset expands the netlist again
   ``reset`` between conditions expanded the subcircuits again, 23 s each
   time for the 256 cells. Temperature (``option temp``) and supply
   (``alter``) now change in place, and an operating point at 70 C taken
   this way equals one from ``dc temp 70 70 1`` to the last digit.

Expansion time grows with the square of the device count
   ngspice's subcircuit expansion took 9.7 s for four readouts, 29 s for
   eight and 113 s for sixteen (the extracted pseudo-resistors and OTA with
   their own reference), and 25 to 34 s for the 256 cells. The model
   therefore runs its sixteen readouts as four decks of four.

Decks of one sample repeated each other's draws
   Every deck of a sample included the same corner header with its one
   ``.option seed``, and mismatch is drawn in the order in which instances
   are expanded, so four decks of four readouts would have been the same
   four readouts four times. Each deck now writes its own copy of the
   header with the seed 1000 x (sample's seed) + deck number + 1, which no
   bench uses, and the model fails when two decks return the same figures.

Offset from two points read high
   Two operating points, at zero and at a 0.5 nA step, gave offsets near
   0.8 nA sigma, because outputs already 0.1 to 0.2 V from zero were
   compressed. Each readout's output is now swept and the offset is where it
   crosses zero.

Sweeps fell back to gmin stepping
   A sweep that started from another temperature's solution fell back to
   gmin stepping at almost every point, and one model run took about 12 min
   of CPU under an eight-way load. A coarse sweep at enrolment now sets each
   readout's own centre, every condition first takes an operating point,
   and then sweeps 0.3 nA either side of the centres. Under the HSPICE
   compatibility mode that ``signoff`` sets for every run, the readout deck
   still fell back 33 times and took 64 s. With ``itl1`` and ``itl2`` at
   500 it fell back 3 times and took 35 s, with the same figures to the last
   digit, and one model run took 69 s.

Measure on a difference
   ``meas dc ... when v(outp0)-v(outn0)=0`` and ``v(outp0,outn0)`` found no
   vector in a dc plot. The difference is made a vector with ``let`` first.

A moved cascode level did not move the model
   Tried as the planted circuit fault: the row driver passing ``vdda``
   instead of the cascode level to the select line. The select device is
   still a cascode with its gate at ``vdda``, and the model's error rate
   stayed at 0.65 to 0.98% (tt, two samples, old noise scaling). The
   planted fault is now the B entropy device left at L 0.5, which tilts
   every cell towards A (mean ln(IA/IB) 0.18 against a sigma of 0.50 at tt)
   and drops the FHD near 0.46.

Sample means taken as systematic offsets
   The model drew every chip about the sample means of its four readouts
   and its cells. Four readouts have a mean with a standard error near half
   their sigma, so in the CI run of commit 15b62c5 the first sample's mean
   offset of 0.35 to 0.40 nA became an offset of every chip, 54% of the bits
   were ones and the entropy fell to 0.99473. The systematic part now comes
   from mismatch-free copies of the same decks (one row of cells, one
   readout and one latch), and the samples give only the covariances. The
   nominal offset is 0.0004 nA at every corner, against sample means of
   -0.019 to 0.265 nA, and the entropy is 0.99997 to 0.99998 (CI run of
   commit 298f1bf).

The latch's share of the offset
   The latch was left out of the model because at an operating point it is
   only gate load, but its threshold, referred through the amplifier, moves
   the decision. In-situ bisections with four readouts and their latches
   took 8.6 min for one deck, since every short transient evaluates the
   whole readout. The latches now sit in decks of their own, driven as the
   amplifier drives them (5 MOhm and 130 fF a side about the amplifier's
   output common mode, taken at each condition from the mismatch-free
   readout), and their thresholds are bisected to 0.3 mV in transients of
   4 ns that start from the settled operating point. The in-situ
   thresholds of the four readouts (3.3, -13.4, -8.2 and 19.0 mV) and those
   of the latch decks (sigma 16 mV over eight) are of one size. Referred through the
   amplifier (0.33 to 0.46 V/nA), the latch adds 0.042 to 0.048 nA rms to
   the offset, and its threshold moves by up to 9 mV between 1.62 V and
   1.98 V, so the latch also adds drift (0.0111 nA in all against 0.0097
   nA for the amplifier alone at ff_hot, first sample, CI run of commit 298f1bf).

Readout offset against the offset bench
   The model's offset sigma was 0.17 to 0.38 nA over four readouts, against
   0.469 nA from the offset bench's 24 samples. With sixteen readouts and
   their latches it is 0.435 +/- 0.079 and 0.294 +/- 0.054 nA at tt
   (standard errors, CI run of commit 298f1bf), and the two samples pooled give
   0.371 +/- 0.047 nA, 1.2 combined standard errors below the bench. The
   bench also differs in kind: it latches 12 us after ``eq`` is released,
   while the model takes the settled amplifier. On the bench's seeds 1 to 8
   at tt the offset was 0.547 nA rms with the latch clocked 12 us after
   release, 0.517 nA with it clocked 39 us after release, and 0.477 nA
   from the amplifier's swept crossing without the latch. The settled
   latch thus adds 0.065 nA rms on those seeds, against 0.042 to 0.048 nA
   from the model's latch decks, and the 12 us of the bench add about 5%.
   Over seeds 1 to 24 the swept crossing without the latch has a sigma of
   0.418 nA, against the bench's 0.469 nA with it.
   The read itself latches 14 us (bit 0) and 17 us after release.

Operating points after a change of condition
   With ``itl1`` at 500 an operating point that would not converge spent 500
   iterations before gmin stepping, and one readout deck took 35 to 41 s.
   With ``itl1`` 100 and ``itl2`` 200 the same deck took 23 to 24 s and its
   outputs moved by at most 3.4 uV.

Decks rerun by hand drew other mismatch
   A bench deck rerun with plain ``ngspice -b`` gave the offset bench's
   fourth seed an offset of 0.273 nA where the ``signoff`` run had given
   -0.617 nA. The start-up file that ``signoff`` points ngspice to
   (``SPICE_USERINIT_DIR``) sets HSPICE compatibility, under which every
   instance after the first draws other values. Decks are now rerun with
   that variable set to the run's ``spice`` folder.

Threshold draws
   Two offset draws read within 1e-4 nA of zero (the offset bench at seed 1
   and one readout of the model), which looked like repeated draws.
   ``make draws`` (``tools/threshold_draws.py``) prints the threshold
   voltage of the four input devices of four amplifiers in one deck at
   seeds 1 to 8, at an operating point. None of the 128 draws repeats (the
   closest two differ by 0.07 uV), their spread about each device's mean is
   1.241 +/- 0.079 mV against the kit's 3.356 mV um / sqrt(2 um x 4 um) =
   1.187 mV, and the largest correlation between two seeds (0.44) and
   between two instances (0.25) lie below what independent draws reach 95%
   of the time (0.72 and 0.46). The draws are independent. The near-zero
   offset at seed 1 is one draw seen in every bench whose readout
   instances come in the same order (offset, drift and the former model
   deck), and a swept copy of the bench gives it as 4.2e-5 nA at tt and
   -0.018 nA at ff_hot.

Stretch error rate
   The worst error rate is 0.69 to 0.79% against the 0.5% stretch. Read
   noise sets it, 81 to 86% of it the entropy devices' flicker noise, and
   in weak inversion both that noise and the threshold mismatch that makes
   the bit scale as 1/sqrt(W L) and with the current alike, so their ratio
   does not move with the cell's size or bias. Four attempts were made,
   each a model run at tt with two samples on a copy of commit cf52498 (the
   product's own figures in the same runs: 0.76 and 0.71%):

   .. list-table::
      :header-rows: 1

      * - Change
        - Worst error rate
        - What moved
      * - entropy devices and replica units at L 0.5 (spread 0.50, 0.52)
        - 0.81, 0.76%
        - the spread fell to 0.91 times, the noise only to 0.97 times
      * - cell current 20 nA (eight 20 nA replica units, a 20 nA tune unit)
        - 0.77, 0.73%
        - flicker noise over the cell current stayed at 0.0078 to 0.0081
      * - cell current 5 nA (two replica units, a 5 nA tune unit)
        - 0.80, 0.77%
        - the rest of the noise grew against the cell current, and the
          flicker share fell to 0.71
      * - enrolment from the mean of 8 reads, flicker shared between them
        - 0.72, 0.69%
        - only the non-flicker 15 to 19% of the noise averages out
      * - enrolment from the mean of 64 reads, flicker independent
        - 0.58, 0.53%
        - a bound that no enrolment reaches, since reads a few ms apart
          share their flicker noise

   In the current attempts the model's readout decks still fed their
   readouts 10 nA a side, so their offsets are not those of the changed
   read. The averaged enrolments were drawn in the model alone, from the
   block runs of the product's own tt run (``make model`` at commit
   cf52498). No attempt meets the row, so the
   product keeps its sizes and the row stands in ``signoff/pending`` as out
   of reach.

One chip seed for every run
   Every model run drew its chips from one fixed seed, so every corner and
   sample read nearly the same 1000 chips, and their figures were not
   independent. The chips' seed is now derived from the sample's mismatch
   seed (the header's ``.option seed``) and the corner's name, and a rerun
   still draws the same chips.

Pooled entropy blind to a chip's lean
   The entropy figure was taken over the bits of all chips together, which
   gave 0.99997 while each chip's share of ones spread 1.25 to 1.47 times as
   widely as independent bits. A chip leaning towards ones and another
   leaning towards zeros cancel in the pooled share. The figure is now the
   mean over 11,200 chips of each chip's binary entropy, with the loss that
   256 fair bits show (1 - 0.997177) added back, and it gives 0.9967 to
   0.9984 (model runs at tt and ss_cold, samples 1 and 2, commit 29fddaa).

The standard's spectral example counts
   The worked examples of the discrete Fourier transform test in NIST SP
   800-22 rev 1a (sections 2.6.4 and 2.6.8) give 4 of 5 and 46 of 50
   moduli below the threshold, but the printed bits have 5 and 48 there
   under the section's own steps (the 10-bit example's moduli are 0, 2,
   4.47, 2 and 4.47 against 5.47). The P-values of the standard follow
   from its counts, so the unit test checks the P-value on the printed
   counts and the count on the printed bits separately.

Agreement at an extrapolated condition
   At tt the agreement was taken at the enrolment condition, where the model
   carries the measured currents unchanged, so an error of the weights could
   not show. The agreement deck now also reads its 16 cells at 0 C and
   1.98 V. On the first sample at tt, weights with the sign of every
   departure from enrolment turned round raise the ratio there from 0.051
   to 0.55 (0.047 to 0.85 on the second), still within the limit of 1. A
   cold read raises a cell's log-ratio by 1.096 times and lowers its
   current from 6.64 to 5.91 nA, so IA - IB moves by a few percent and the
   15% tolerance hides the error. The unit test shows the sign error
   failing on cells whose current difference moves by a third, so the row
   catches an error of the weights only where it moves IA - IB by more than
   about 15%.

Enrolment mode
--------------

Margin size
   The margin is a share of the reference's tune unit, so it tracks the
   cell current at every corner. The model prints the kept share and the
   kept bits' worst error rate at five shares with the same noise draws.
   Over the six model runs of the CI run of commit 3f4514e, with each
   chip's margin drawn with the mirror's spread, a share of 0.04 kept 0.929
   to 0.935 of the cells at 0.0011 to 0.0028% error, 0.05 kept 0.911 to
   0.918 at 0.00007 to 0.00031%, and 0.06 kept 0.893 to 0.902, below the
   0.9 row in five of the six runs. The kept share depends only on the margin
   over the cell sigma, while the error rate falls by about ten for each
   0.01 of share, so 0.05 leaves the kept-share row 0.011 and the
   error-rate row a factor of 30. The error rate is the figure that the
   noise left out of the estimate (random telegraph noise, the latch's own)
   would move.

Mirror gates on the tune node
   The first margin mirror was a stack of series units of the tune diode
   with their gates on the tune diode itself. The CI run of commit bfc226c
   failed ``bit0_settling`` at ss_cold at every tune code (1.18 to 2.11
   against 0.1, where it had been 0.010 to 0.035), because the 24 gates
   made the tune node about four times slower to charge at wake, and bit 0
   was latched before the pseudo-resistors had their tune current. The
   leaf now puts one unit on the tune node, a copy whose 10 nA a pmos
   mirror hands to a local diode bank, and the mirror's gates hang on that.
   The same read at ss_cold then gave 0.017 and 0.018 (scratch run on the
   schematic), and the CI run of commit 3f4514e gave 0.004 to 0.045 over
   the four tune codes.

Mirror stack stronger than its count
   Twenty series units of the tune diode gave 0.0585 to 0.061 of the tune
   unit at the three corners, not 0.05 (the leaf's bench on its
   extraction). The kit's models make a series stack about 18 to 30%
   stronger than its unit count, which a long-channel model would not. The
   mirror now sets its ratio as five series units against ten in parallel
   that carry twice the tune unit, a fiftieth of that by count, which gave
   0.0477 to 0.0538 of the tune unit on the extraction (CI run of commit
   3f4514e).

Long stack slow to start
   A stack of 24 units (L 96 um in all) carried only 7% of its current
   19 us after it was switched to an input 20 us after ``enrol`` rose, at
   ss_cold and tune code 00, and took 40 to 60 us to settle, because its
   channel charges through its own length at 0.5 nA. With a 30 us lead it
   had looked settled (3%), but the sequencer gives column 0 only 20 us.
   A stack of five W 2 units against five in parallel, fed 10 nA, left
   5.7% on the schematic and 13% on the extraction, where the drawing added
   21 fF to the gate node, so the gates now charge at 20 nA from a one-in
   two-out pmos mirror and the units are W 1. That leaves 0.3% on the
   extraction (CI run of commit 3f4514e), and the bench now runs with the
   sequencer's timing. The gates are held at ``vss`` while ``enrol`` is
   low, because the inner nodes of a floating stack sat up to 0.17 V high
   and drained slowly.

Mirror collapse between margin reads
   With both switches off, the stack pulled its shared drain to ``vss``,
   and the switch that closed next took the node's charge from its input,
   which left 12% of the margin step 19 us later at tt. Two diode-connected
   keepers from ``enrol`` now hold the node up between margin reads, and
   pass under 0.1 pA while a switch conducts.

Mirror spread
   The copy, the pmos mirror and the diode bank each add their threshold
   spread to the margin, 0.0044 of the tune unit (0.09 of the margin) over
   eight samples at tt on the extraction (CI run of commit 3f4514e),
   against 0.0024 for the 24-unit stack on the tune node. The model draws each chip's margin with that spread, the
   margin rows take the window in which the model's enrolment rows hold
   (0.04 to 0.06 of the tune unit), and the stretch row on the spread
   takes 0.005, at which a chip two sigmas off stays in that window.

Marks judged against an unknown offset
   Judged as the read bench judges its bits, against three readout-offset
   sigmas (3 x 0.52 nA) about the margin, no cell could ever be judged
   unstable with a margin near 0.5 nA, and a margin wide enough for that
   (above 1.56 nA) would keep only about 0.75 of the cells. The bench
   therefore measures each cell's input as the amplifier sees it, IA - IB
   plus the offset ahead of the latch, as the sink on ``ina`` at which the
   amplifier's outputs cross (secant steps over operating points), and
   judges against three sigmas of what it can't see, the latch's threshold
   (0.065 nA rms in place on the read bench's seeds 1 to 8, taken as
   0.08 nA). Random cells rarely fall inside the margin, so a bench sink
   places columns 2 to 5 at the margin plus 1.5 bands, at half the margin
   less the band, and at their negatives.

Margin seen against the design's margin
   Judged against the margin that the amplifier sees, the enrolment bench
   would pass a macro whose two switches share one select, because that
   margin is then zero, no cell is judged unstable and no mark is wrong.
   The marks are therefore judged against the design's margin (0.05 of the
   tune unit, read from the reference's operating point), and the margin
   seen is held to 0.04 to 0.06 of the tune unit by its own row.

Vectors that start counting
   In ngspice ``vector(n)`` holds 0 to n - 1, not zeros, so the bench's job
   table forced a margin line and a placement in jobs that had none. Every
   table now starts as ``0*vector(n)``.

Layout
------

Layer map
   The kit's GDS layer map names only the routing layers, so the drawing
   reads the others (diffusion, poly, implants, wells, LVTN, the resistor
   markers) from the kit's KLayout layer properties.

Latch clock coupled into one output
   The first latch drawing ran the clock track beside ``xp`` only, which
   coupled 1.06 fF of clock into ``xp`` against 0.55 fF into ``xn``, and the
   extracted latch made two wrong decisions at every corner in the latch
   bench. The clock now crosses the pmos gates, where it meets both outputs
   alike, and ``vss`` and ``vdda`` shield the ``xp`` and ``xn`` tracks, which
   now carry 5.484 fF and 5.485 fF of wiring. The extracted latch resolves
   about 1.7 times slower than the schematic.

Dummies kept by LVS
   netgen drops a dummy only when all its terminals are on one rail. A
   dummy finger on a device's own gate strip stayed in the netlist and
   failed the match, so every dummy is a separate device with its gate on
   its own rail.

Read bench breakpoints
   Breakpoints every 50 ps for 6 ns at each latch clock edge made a read
   transient about 45% slower (about 290 s against 200 s of CPU for one
   read at tt on the schematic, scratch runs with and without them),
   because each breakpoint restarts the time step. The latch bench on the
   extracted latch decided 0.3 mV correctly at every corner with
   breakpoints every 200 ps for 8 ns (0.1 mV once wrong at tt, against the
   latch's own offset of about 0.1 mV), and a judged cell puts hundreds of
   millivolts on the latch, so the read bench uses that spacing.

Digital clock in the read bench
   A digital oscillator in place of the read bench's analog clock source
   cut the time points of a read by about a sixth, but the logic supply
   current averaged over the read came out at -15.9 nA at ss_cold (against
   4.3 nA with the analog clock), because the buffers' switching spikes
   were integrated over coarser steps. The analog clock source was kept.

Pseudo-resistor bench under mismatch
   The first pseudo-resistor bench took the resistance from two copies of
   the pair, one loaded with 10 nA and one with 11 nA, so under mismatch
   the copies' own offset entered it (3.8 to 6.9 MOhm over two samples at
   ss_cold at the crossings). It now steps the load of one copy between two
   operating points (5.74 to 5.95 MOhm on the same samples).

Well notches in the input swap
   The first swap drawing ended its shared well 0.18 um above the diffusion,
   where each pfet's own well reaches 0.21 um (half the 0.84 um minimum well
   width about a W 0.42 device). The 0.03 um notches between the devices
   failed nwell.2a in both decks and hvi.5 in Magic (scratch runs of
   ``signoff run --only drc,lvs``, as are the two entries below). The shared well now
   reaches as far as the devices' own.

Storage capacitors too close
   The two storage capacitors of the offset store, first placed 0.84 um apart
   (capm.2a), failed capm.2b in the KLayout deck (1.2 um between bottom
   plates) and capm.11 in Magic (1.34 um from a capacitor to another's bottom
   plate). They now stand 1.48 um apart.

Bottom plate tab within capm.11
   Each storage capacitor's bottom plate first reached its track's via by a
   0.4 um metal 3 tab, and Magic flagged the tab's sides and the via's pad
   under capm.11, although they are on the plate's own net. The plate is now
   widened down over the via along its whole width, so that no metal 3 edge
   lies within 1.34 um of the capacitor.

Level generator rows too close
   The offset store's level generator first stood at a row pitch of 1.0 um.
   ``xtop``'s gate contact strip, below its diffusion, then touched the end
   cap of ``xbottom``'s gate, so LVS found ``vdda`` and ``vcm`` shorted
   (``signoff extract`` while drawing). The rows now stand 1.25 um apart,
   which keeps poly.2's 0.21 um between the two gates.

Notches at the level generator's ``vdda`` via
   The via that takes ``vdda`` from metal 2 to ``xtop``'s gate first stood on
   the axis, 0.3 um from the gate pad, and left notches under 0.14 um
   between its pad and the gate pad (m1.2 in both decks). Moved onto the gate
   pad, its metal 2 pad then stood 0.07 um from the riser (m2.2 in both
   decks). The via now sits on the gate pad, and the metal 2 jog from the
   axis is drawn as wide as the via's pad. Both were scratch runs of
   ``signoff run --only drc,lvs``.

npc round the tile's dummy contact
   licon.15 asks 0.1 um of npc round every poly contact. The tile's dummy
   contact is placed at a centre half a 5 nm grid step off the grid, so an
   npc edge rounded on its own lands 0.095 um from the contact in one of the
   two mirrored halves. The strip's inner edge is therefore set from the
   contact's centre as drawn. Magic and the kit's KLayout manufacturing deck,
   the sign-off's two DRC decks, do not run licon.15; ``make test`` runs it
   from the kit's full deck on every drawn cell (no marker, ``make test`` at
   commit df1708c).

Drawn macro
-----------

Floating dummy poly stalled the array's transients
   The tile's first drawing left a field-poly dummy beside each device
   unconnected. ``signoff`` holds each floating node with 1e15 ohm, and the
   256 tiles of the full array gave 1,024 such nodes: the powered-down
   transient at ff_hot ran 18 minutes without finishing, and 2 us of it
   did not finish in 5 minutes, while the same deck with those resistors at
   1e9 ohm ran 2 us in 5 s (scratch runs of the ``powerdown`` deck that
   ``signoff sim`` wrote). Each dummy is now contacted onto the row line
   that its device's gate takes (``rb`` or ``rs``), so it also sits at the
   gate's potential, and the same bench takes 20 s.

Column lines over the select drains
   With ``bla`` and ``blb`` straight over the select drains, 0.74 um from
   the tile's sides, the multiplexer's pass pair found no room between them
   (metal 2 spacing). The lines now run 0.5 um from the sides and the drains
   reach them by metal 1 jogs. The window is narrow: at 0.45 um the
   multiplexers' psdm failed its spacing across the column boundary, and at
   0.6 um between the pair.

Replica's logic strip tied through the substrate
   The replica's logic strip reached the tiles' ``vss`` only through the
   substrate, which LVS refused. A metal 2 strap joins the two rails.

Dummy contacts too close across the tile's side
   The dummies' npc, centred on their contacts, came 0.255 um apart across
   the side of two abutted tiles (npc.2 asks 0.27 um), which only the
   replica's four abutted tiles showed. The npc now runs to the tile's side
   and merges with the next tile's.

Extracted devices have no schematic names
   The benches probed the entropy devices as ``@m.xdut.xarray.xc0.xma...``
   and the reference's tune output as ``xtune2``, names that Magic's
   extraction renumbers. The slice now carries zero-volt probes on each
   selected cell's ``bla``, ``blb`` and source, the analog top one on the
   reference's tune output, and the full-array cells bench reads each cell
   through the column lines' probes (its current then carries the leakage
   of the column's fifteen other cells, which is picoamperes). The model
   finds the entropy and tune devices in the corner's netlist by their
   connections, in the schematic's form or the extraction's.

Probe on the column line saw the eq edge
   With the cell bias taken from the probe on ``bla``, the start-up came out
   at 5.0 us at tt, the time of the ``eq`` fall that the bench places 5 us
   after each ``en`` edge: the column line's own discharge passed through
   the probe. Taken from half the cell's source current it was still
   5.0 us, from a 2 ns spike of displacement current (14.5 nA against a
   settled 9.45 nA at 15.001 us). The bench now leaves 50 ns after each
   ``eq`` fall out of its settling window, and reads 1.14 us at tt against
   1.15 us from the schematic's device current (scratch runs of
   ``signoff sim ... bias --corner tt``).

Rows on unlisted arrays were not measured
   With the slice and the full array dropped from the listed cells, and the
   decks including their wiring, ``signoff`` reported every row on them as
   not measured ("the row is about tp_array_slice, and bench read holds
   only ..."), which would fail the locked read rows. A listed parent
   without a layout hides its leaves' extractions, so the slice is listed
   with ``netlist`` set to its wiring over the leaves' extractions, which
   ``make arrays`` writes from ``signoff extract`` into
   ``build/netlists/tp_array_slice.spice``. The full array is listed with
   its own drawn layout, so the cells and power-down benches simulate the
   abutted array extracted as a whole.

Slice loads from the extracted tile
   The slice holds the selected row's sixteen extracted tiles, two row
   drivers, the sixteen multiplexers and the replica. What it leaves out is
   lumped from the extractions by ``tools/make_arrays.py``: on each column
   line fifteen tiles' wiring to ``vss`` (9.5 fF) and between ``bla`` and
   ``blb`` (1.3 fF), with the fifteen off cells as ``m=15`` devices that
   carry the drawn tile's junction areas and perimeters; the unselected
   rows' lines (240 tiles' wiring on ``rboff`` and ``rsoff``); and the
   wiring of the fourteen row drivers left out on ``vbias`` and the
   cascode line. The estimated 10 fF a column line that stood before came
   within 10% of the extracted 10.8 fF. The route from the array's edge to
   the readout is not drawn, and keeps its estimate of 15 fF.

Assumed offset below the measured one
   With the leaves extracted, the ``offset`` bench's 24 samples draw other
   devices, and its sigma came out at 0.523 nA against 0.469 nA before,
   within the 14% standard error of a 24-sample sigma. The read bench still
   judged cells against 0.52 nA, so the goal that the assumption covers the
   measurement failed by 0.003 nA (CI run of commit 142b8f6). The read is
   now judged against 0.58 nA, 1.1 times the new figure, as before.

Cell fault on the schematic alone
   With the tile drawn, the planted fault that leaves the B entropy device
   at L 0.5 in the schematic would no longer reach the benches, which
   simulate the extraction. The patch now lengthens the drawn B device too.
   Its first form lengthened the replica's units with it, because the
   replica is built from tile bodies, so the replica no longer matched its
   schematic and the fault's build failed (CI run of commit 142b8f6). The
   patch now lengthens only the tile's own B device.

Reference: metal 3 spacing and latch-up taps
   The reference's ``rtop`` leg on metal 3 came 0.08 um from the ``pgate``
   riser once the via pads were widened for met3's minimum area, and every
   pdiff of the 65 um mirror rows lay more than 15 um from an ntap (LU.3,
   52 places). The riser moved 1.2 um from the leg, and each mirror row has
   an ntap column between its tail units and its middle group, placed
   symmetrically.

Row driver and multiplexer at other tile sizes
   Abutted multiplexers left 0.11 um between their tap implants (nsdm.1),
   so the implant now runs their full width. A via pad on a 0.23 um jog of
   the row driver left a metal 1 notch where the jog met its exit line, and
   with ``rs`` below ``rb`` the two exits would have crossed, so the jogs are
   drawn as wide as their pads and their order follows the tile's lines.
   These showed only when the leaves were drawn for other tile sizes than
   the one built.

Leakage benches under gmin
   ngspice's default gmin carried 0.2 to 0.5 pA, more than the row driver's
   and the multiplexer's off leakage being measured. Both benches set
   ``gmin=1e-18``, and the multiplexer bench runs its two deselected copies
   at the two ``outa`` levels in one operating point, because the setting
   did not hold through an ``alterparam`` and ``reset`` loop.

Offset-cancelled read
---------------------

Latch side above the supply
   The offset store first took its common-mode level from the OTA's own
   reference (``vdda`` - 0.25 V, brought out as a port). Between the two
   halves the OTA's outputs move by up to 0.8 V single-ended, so the latch
   side rose to 2.08 to 2.40 V, 0.4 to 0.5 V above ``vdda`` at every corner
   (schematic reads at tt, ss_cold and ff_hot, two samples each). That forward
   biases the reset pfets' drains and puts more than 1.98 V on the latch's
   gates. The store now makes its own level from two stacked nfet diodes
   (W 0.42 L 8) while ``oos`` is high, 0.74 to 0.91 V over the corners, and
   the latch side stays between 0.03 and 1.63 V in the same reads. The
   stacked pair has no p to n ratio, so the fs and sf corners move it little.
   The OTA keeps its original ports. With the level off the OTA's 500 kOhm
   reference node, the residual sigma also fell from 0.054 to 0.015 nA at
   tt (24 extracted samples each, scratch runs of commits 9c4c816 and
   3c87464).

Storage capacitors against the first half
   The first half stores the OTA's output 9 us after ``eq`` falls, and the
   plan allows 0.15 of its step to be left unsettled at ss_cold and tune
   code 00. With 8 x 8 um storage capacitors (about 130 fF) the share was
   0.372. The OTA's 20 MOhm output then drives its 130 fF compensation and
   the storage capacitor, about 4 us, behind an input time constant of
   about 4.5 us, so two poles share the 9 us. With 6.5 x 6.5 um (about 90
   fF, 11.5 to 14.7 times the latch side's other load) it was 0.339, and
   0.316 once the bench took the drawn column line (40 fF) in place of the
   100 fF estimate. Halving the pseudo-resistors' input MIM on the
   schematic gave 0.196 against 0.246, not enough for the drawn leaf and at
   the cost of white read noise, so it was not adopted. The row stands as
   out of reach. What the share leaves of the offset is measured directly
   by the residual bench, whose sigma is 0.015 nA at tt, a quarter of its
   limit.

Bit 0 in two halves
   The ``bit0_settling`` rows asked that bit 0 be latched within 10% of its
   settled difference. In the two-half read the latch sees the crossed half
   less the stored one, and the rows now compare that with twice the
   settled difference. The crossed half has 7 us to swing by twice the
   settled difference, and bit 0's stored half only 6 us after the first
   column's five-cycle ``eq``, so at ss_cold bit 0 is latched 0.07 to 0.37
   short (extracted, second sample, codes 11 to 00). The lost gain moves no
   decision (no wrong bit at any corner, judged against the residual), and
   the rows stand as out of reach under the plan's slot.

Enrolment searches straight and crossed
   The enrolment bench finds each cell's input as the readout decides it by
   secant steps over operating points. With the swap the decision is the
   mean of a straight and a crossed search, because the readout's offset
   adds to the first and subtracts from the second. A crossed search at a
   cell of 7 nA stepped below the printed digits of its sink, both secant
   points read alike and ngspice divided by zero. The search now stops when
   its two points are equal, well within the 1 mV that the check allows.

Margin on the column side
   A margin current sunk on the pseudo-resistor side of the swap would stay
   on one input while the cell's difference swaps, and cancel with the
   offset. ``tp_margin`` now sinks from the column lines, and so do the
   enrolment bench's search and placed sources.

Planted fault that stopped extraction
   The first planted fault for the residual row shorted each storage
   capacitor's plates in the layout. ``signoff`` refused to extract the leaf
   (ports ``inp`` and ``outp`` shorted), so no simulation ran. The second
   put the reset pfets on ``oos`` and left the ``oos_n`` pin without metal,
   and the layout script stopped. The fault now crosses the reset switches'
   controls (nfets on ``oos_n``, pfets on ``oos``), the same in the
   schematic and the layout. Nothing is stored, and at tt three or four of
   four samples give no bracketed residual (scratch runs).

What the residual bench leaves out
   The residual bench starts from an operating point with ``eq`` high, so
   the previous bit's crossed output, which the OTA carries into the next
   slot, is not in it. The read bench has it, and no cell beyond three
   residual sigmas is read wrong at any corner. The model's read noise is
   still the straight path's ``.noise`` estimate, and the two-half read's
   own noise, which differences away part of the slow noise and samples the
   fast noise twice, is not modelled.

Model of the cancelled readout
   The model reads its chips with the residual of sixteen cancelled
   readouts, each run through one bit slot at the six measured conditions
   and paired with a bisected latch. The difference at the latch's inputs
   is converted to a current by the mismatch-free readout's gain, because
   a second slot for each readout's own gain doubled the decks' time. Those
   own gains spread by 10% (tt, first sample, at commit 5c12407), which
   moves a residual of 0.04 nA by 0.004 nA. The latch decks now drive their
   latches about the store's level, also for the offsets before
   cancellation, which are printed for comparison.

Crossing runs
-------------

Each block's bench was run once outside CI at the crossings of the
specification's ranges, with the circuits and benches of commit 2b05acf and
the readout core extracted, by ``make crossings`` (``benches/crossings.toml``
holds the crossings as extra corners). The latch, OTA-alone and pseudo-resistor benches were run
without mismatch by ``signoff sim benches/crossings.toml latch ota_block
pseudores --corner ... --samples 0``. Two mismatch samples were drawn for the
cells, drift and read benches. The power-down row is held at 70 C at every
crossing. ``split_low_analog`` is ff at 70 C with ``vdda`` 1.62 V and
``vccd`` 1.98 V, and ``split_high_analog`` the reverse. Passives are typical
except in the two ``tt_passives`` cases, and the sf and fs cases are at
1.8 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bias: start-up, cell
     - ota: gain, margin
     - ota_block: gain, margin
     - pseudores: saturation, code error, R
     - latch: wrong, resolve
     - powerdown at 70 C
     - cells: ln-ratio rms (2 samples)
     - drift sigma (2 samples)
   * - ``ss_cold``
     - 1.33 us, 7.69 nA
     - 39.9 dB, 80.1 deg
     - 42 dB, 78.4 deg
     - 4 units, 0.017, 5.83 MOhm
     - 0, 3.06 ns
     - 0.672 nA
     - 0.519 to 0.616
     - 0.0015 nA
   * - ``ss_1v62_70c``
     - 1.17 us, 10.7 nA
     - 40.8 dB, 77.6 deg
     - 40 dB, 78.3 deg
     - 4.05 units, 0.013, 6.78 MOhm
     - 0, 2.81 ns
     - 0.67 nA
     - 0.412 to 0.489
     - 0.0016 nA
   * - ``ss_1v98_70c``
     - 1.1 us, 11.1 nA
     - 41.3 dB, 76.9 deg
     - 40.3 dB, 77.9 deg
     - 4.2 units, 0.05, 6.59 MOhm
     - 0, 1.76 ns
     - 0.986 nA
     - 0.411 to 0.489
     - 0.0015 nA
   * - ``ff_1v62_70c``
     - 1.18 us, 10.1 nA
     - 40.1 dB, 73.4 deg
     - 39.9 dB, 73.5 deg
     - 4.15 units, 0.038, 6.86 MOhm
     - 0, 2.06 ns
     - 7.24 nA
     - 0.431 to 0.512
     - 0.00085 nA
   * - ``ff_1v98_0c``
     - 1.14 us, 8.61 nA
     - 39.8 dB, 74.1 deg
     - 41.4 dB, 72.7 deg
     - 4.29 units, 0.073, 5.68 MOhm
     - 0, 1.26 ns
     - 10.8 nA
     - 0.538 to 0.637
     - 0.00054 nA
   * - ``sf_0c``
     - 1.16 us, 8.71 nA
     - 40.4 dB, 79.2 deg
     - 41.5 dB, 78.2 deg
     - 4.11 units, 0.028, 5.31 MOhm
     - 0, 1.87 ns
     - 0.862 nA
     - 0.527 to 0.625
     - 0.002 nA
   * - ``sf_70c``
     - 1.13 us, 10.6 nA
     - 41.2 dB, 77.3 deg
     - 40.8 dB, 77.7 deg
     - 4.15 units, 0.037, 6.25 MOhm
     - 0, 1.9 ns
     - 0.862 nA
     - 0.421 to 0.5
     - 0.0023 nA
   * - ``fs_0c``
     - 1.16 us, 8.71 nA
     - 38.7 dB, 74.8 deg
     - 40.4 dB, 73.1 deg
     - 4.18 units, 0.046, 6.28 MOhm
     - 0, 1.75 ns
     - 12.4 nA
     - 0.53 to 0.629
     - 0.00016 nA
   * - ``fs_70c``
     - 1.14 us, 10.6 nA
     - 40 dB, 73.1 deg
     - 39.1 dB, 74.1 deg
     - 4.21 units, 0.051, 7.28 MOhm
     - 0, 1.85 ns
     - 12.4 nA
     - 0.424 to 0.504
     - 0.00046 nA
   * - ``tt_passives_high``
     - 1.29 us, 8.28 nA
     - 40.4 dB, 76.9 deg
     - 42 dB, 75.6 deg
     - 4.16 units, 0.04, 6.1 MOhm
     - 0, 1.83 ns
     - 2.01 nA
     - 0.484 to 0.575
     - 3.6e-08 nA
   * - ``tt_passives_low``
     - 1.01 us, 11.1 nA
     - 40 dB, 75.2 deg
     - 38.5 dB, 76.8 deg
     - 4.16 units, 0.04, 6.1 MOhm
     - 0, 1.83 ns
     - 1.99 nA
     - 0.48 to 0.57
     - 2.2e-08 nA
   * - ``split_low_analog``
     - 1.18 us, 10.1 nA
     - 40.1 dB, 73.4 deg
     - 39.9 dB, 73.5 deg
     - 4.15 units, 0.038, 6.86 MOhm
     - 0, 2.04 ns
     - 7.24 nA
     - 0.431 to 0.512
     - 0.00085 nA
   * - ``split_high_analog``
     - 1.12 us, 10.4 nA
     - 40.9 dB, 72.6 deg
     - 40.4 dB, 73 deg
     - 4.3 units, 0.075, 6.66 MOhm
     - 0, 1.39 ns
     - 10.8 nA
     - 0.431 to 0.512
     - 0.00071 nA

The read at each crossing, tune code 11, two samples:

.. list-table::
   :header-rows: 1

   * - Crossing
     - wrong, judged
     - wake
     - power
     - logic supply current
     - saturation ratio
     - bit 0 settling
   * - ``ss_cold``
     - 0, 9 to 10
     - 21.302 to 21.302 us
     - 3.78 to 3.98 uW
     - 4.31 to 4.33 nA
     - 3 to 3.42
     - 0.011 to 0.025
   * - ``ss_1v62_70c``
     - 0, 10
     - 21.302 to 21.302 us
     - 5.35 to 5.6 uW
     - 4.45 to 4.46 nA
     - 3.57 to 3.99
     - 0.013 to 0.02
   * - ``ss_1v98_70c``
     - 0, 10 to 11
     - 21.302 us
     - 6.9 to 7.21 uW
     - 5.89 to 5.89 nA
     - 3.56 to 3.97
     - 0.0075 to 0.0098
   * - ``ff_1v62_70c``
     - 0, 10
     - 21.302 us
     - 5.11 to 5.33 uW
     - 5.4 to 5.51 nA
     - 3.46 to 3.88
     - 0.0083 to 0.014
   * - ``ff_1v98_0c``
     - 0, 10
     - 21.302 us
     - 5.32 to 5.6 uW
     - 6.33 to 6.34 nA
     - 2.88 to 3.32
     - 0.0033 to 0.0053
   * - ``sf_0c``
     - 0, 10
     - 21.302 us
     - 4.8 to 5.06 uW
     - 4.92 to 5.01 nA
     - 2.93 to 3.36
     - 0.0049 to 0.0078
   * - ``sf_70c``
     - 0, 10
     - 21.302 us
     - 5.94 to 6.21 uW
     - 5.92 to 5.96 nA
     - 3.51 to 3.92
     - 0.0093 to 0.0095
   * - ``fs_0c``
     - 0, 10
     - 21.302 to 21.302 us
     - 4.82 to 5.08 uW
     - 5.05 to 5.07 nA
     - 2.92 to 3.35
     - 0.0073 to 0.017
   * - ``fs_70c``
     - 0, 10
     - 21.302 to 21.302 us
     - 6.01 to 6.26 uW
     - 5.72 to 5.81 nA
     - 3.49 to 3.92
     - 0.0085 to 0.014
   * - ``tt_passives_high``
     - 0, 10
     - 21.302 to 21.302 us
     - 4.63 to 4.86 uW
     - 5.05 to 5.1 nA
     - 3.17 to 3.61
     - 0.0074 to 0.013
   * - ``tt_passives_low``
     - 0, 11 to 12
     - 21.302 to 21.302 us
     - 6.17 to 6.48 uW
     - 5.03 to 5.12 nA
     - 3.15 to 3.58
     - 0.005 to 0.0076
   * - ``split_low_analog``
     - 0, 10
     - 21.302 to 21.302 us
     - 5.11 to 5.34 uW
     - 28.4 to 28.7 nA
     - 3.46 to 3.88
     - 0.0084 to 0.014
   * - ``split_high_analog``
     - 0, 10
     - 21.302 to 21.302 us
     - 14.1 to 15.5 uW
     - 5.6 to 5.61 nA
     - 3.44 to 3.87
     - 0.0032 to 0.0061

No block stopped working and no row was missed at any crossing. Two results
follow from the supplies at opposite ends. With ``vccd`` 0.36 V above
``vdda`` the logic supply current during a read is 28 nA against 4 to 6 nA
(the ``q`` buffer, see Split supplies above). With ``vdda`` 0.36 V above
``vccd`` the analog power during a read is 14 to 15.5 uW against 5 to 6 uW,
because the enable and select lines that the logic drives leave the
analog pfet switches 0.36 V short of off. Both stay within the
specification's limits, and the datasheet requires ``vccd`` to equal
``vdda``. With mismatch, the latch bench's 1 mV input is below the latch's
own offset, so its mismatch runs decide wrongly two or three times in five
and are not a measure of the time step (its row has no samples).

CI time of the two-half read
   With the offset-cancelled read ``.ci/run`` takes 38 min 42 s on 8 cores
   (219 min of CPU, CI run of commit 742bd0e), against the aim of 30
   minutes. The models configuration's rows took 1626 s: its 20 reads took
   93 min of CPU (4.6 min each with every core busy, against 3.5 min in the
   run of cb06fd0), the six enrolment reads 39 min (each cell is now searched
   straight and crossed), the model 29 min (sixteen cancelled readouts run
   through a slot at six conditions) and the new residual bench 19 min (41
   runs). Its planted faults took 638 s. Three changes cut it: the cell fault
   reruns a typical FHD row at tt (two model runs, not six), the enrolment
   rows come first so that their long reads start first, and the model keeps
   two decks of readouts before cancellation instead of four. A read's
   transient with its largest step raised from 50 ns to 200 ns took as long
   (a scratch run at tt), so the step is not what bounds it. The next run, of
   commit 9492255, took 32 min 55 s and 180 min of CPU for the same work, its
   rows 1279 s and its faults 637 s, so the host's speed moved it by a sixth.
   The aim stays unmet and stands in ``signoff/pending``.

Set-up
------

First command on a fresh clone
   On a fresh clone with an empty HOME, ``make read``, the first command of
   the README, stopped at ``make layout`` with ``ModuleNotFoundError: No
   module named 'gdstk'``, because only ``.ci/run`` made the project's
   virtual environment. The Makefile now makes ``.venv`` from
   ``requirements.txt`` on first use and puts it ahead of ``PATH`` in every
   recipe, and ``.ci/run`` calls ``make venv``. Run first on a fresh clone
   of commit cf52498 with an empty HOME and a bare ``PATH``, ``make read``
   made the environment from the registry, built the sequencer model and
   the layout, and printed both samples' bits (0101000011011100 and
   0111011010100011) in 2 min 19 s.

Run times
---------

One read at tt on the extracted readout core (16 operating points with
``eq`` high, 16 with ``eq`` low, then 346 us from reset to the last shifted
bit) took 3.6 min of CPU with one other run beside it (a scratch run with
breakpoints every 100 ps at the latch clock) and 4.0 to 5.6 min of wall time
with every core busy (CI run of commit 15b62c5), against a budget of 4 minutes at ss_cold,
which was not timed alone. The models configuration runs 20 reads (8 for the
locked rows, 12 for the tune codes). ``make crossings`` (13 crossings, 26
reads) took about 40 minutes on 6 cores.

One run of the model took 69 s alone with four readouts (CI run of commit
15b62c5). With sixteen readouts, sixteen latches and the mismatch-free decks
it takes about 2 to 2.5 min of CPU at one corner and sample (236 s of user
time for the two tt samples side by side at commit a70ac61 with the host
otherwise idle, and 293 s on a copy of commit cf52498 while other runs
shared the host): 7 s for the cells, 18 to 39 s for each readout deck
before the iteration limits were lowered and 23 to 24 s after, 15 to 17 s
for each latch deck and about 10 s each for the noise and agreement runs.
CI runs it six times for its rows and six more for the planted cell fault. The sequencer's flow takes 3.8 min on two cores, and its
testbench and reset test a few seconds each.

The whole of ``.ci/run`` on a clean clone with an empty HOME:

.. list-table::
   :header-rows: 1

   * - Commit
     - Time on 8 cores
     - CPU
     - Note
   * - d05ae10
     - 20 min 37 s
     - 139 min
     - readout core drawn, no model or sequencer benches
   * - 5202410
     - 34 min 47 s
     - 183 min
     - model with eight readouts, most sweep points in gmin stepping
   * - f83f1ad
     - 22 min 21 s
     - 139 min
     - four readouts, raised iteration limits
   * - 15b62c5
     - 22 min 44 s
     - 140 min
     - the model's noiseless error rate added
   * - 6a42042
     - 32 min 41 s
     - 200 min
     - same figures, docs and a model refactor only
   * - 298f1bf
     - 16 min 25 s
     - 82 min
     - sixteen readouts and latches, mismatch-free decks; CPU by
       ``/usr/bin/time``, user and system time of ``.ci/run`` and every
       process it waited for
   * - bfc226c
     - 20 min 13 s
     - 114 min
     - enrolment mode; failed ``bit0_settling`` (design notes, Mirror gates
       on the tune node), so the readout configuration was not run
   * - 053b270
     - 23 min 29 s
     - 121 min
     - the margin fault's patch did not apply (the leaf had gained a port),
       so the readout configuration was not run
   * - 3f4514e
     - 22 min 49 s
     - 121 min
     - enrolment mode, SIGNOFF PASS on both configurations
   * - 33e6708
     - 20 min 3 s
     - 111 min
     - the same work and figures, SIGNOFF PASS on both configurations
   * - 142b8f6
     - about 20 min to the first failure
     - not recorded
     - every leaf extracted; the cell fault's build failed and the goal on
       the assumed offset failed (Drawn macro), so the other three
       configurations were not run
   * - cb06fd0
     - 22 min 33 s
     - 123 min
     - every leaf extracted, SIGNOFF PASS on all four configurations
   * - a470091
     - 21 min 51 s
     - 116 min
     - the same figures after a refactor of the drawing primitives, whose
       geometry is unchanged, and the array's port labels over top-cell
       metal; SIGNOFF PASS on all four configurations
   * - 7f6e761
     - stopped after 29 min
     - not recorded
     - offset-cancelled read; the model failed (the latch decks' 4 ns were
       too short about the store's level at 1.62 V) and the out-of-reach rows
       named text where ``signoff`` wants record files; spec stage 1505 s
   * - 21d1af2
     - stopped after 40 min
     - not recorded
     - the cell fault reran six model runs of about 5 minutes each, two at a
       time, and was still running
   * - 742bd0e
     - 38 min 42 s
     - 219 min
     - SIGNOFF OPEN on the models configuration (its out-of-reach rows),
       SIGNOFF PASS on the other three, every planted fault caught
   * - 9492255
     - 32 min 55 s
     - 180 min
     - the same work with every corner set on the rows that had run at tt by
       default, and the docs; the same verdicts and figures

The budget is 25 minutes. The run of 6a42042 did the same work as that of
15b62c5 in 43% more CPU time, and one model run alone took 98 s just after
it against 69 s an hour and a half earlier, so the host ran slower, not the
project. The run of 298f1bf did more work than that of 15b62c5 in less
wall time, on the same kind of host, so host speed varies between runs by
at least that much. Its 16 min 25 s leave the 30-minute aim a margin of
13 minutes. In the run of 3f4514e the models configuration's rows took
857 s, bound by the twenty reads and the six enrolment reads, and its
planted faults 479 s, bound by the cell fault's six model runs (eight
minutes). The readout configuration took under a minute. Its 22 min 49 s
stay within the plan's 25-minute budget and leave the 30-minute aim a
margin of 7 minutes. One enrolment read of six columns takes about 2.8 min of
CPU at tt, as long as a plain read. With every leaf extracted (run of cb06fd0) the models
configuration's rows took 853 s and its faults 450 s, about as before, and one read
at tt took 2 min 45 s alone on one core (a scratch ``signoff sim`` run). The
array, macro and readout configurations took under a minute together, the
array's LVS of 1252 devices 3 s. The run's 22 min 33 s leave the 30-minute
aim a margin of 7 minutes.
