tattlepair datasheet
====================

tattlepair is a 256-bit weak PUF macro for SKY130. The entropy source is the
threshold mismatch of two nfet_01v8 in each cell, biased in weak inversion
near 10 nA, so each response bit is the sign of the difference of two
subthreshold currents. A rising edge on ``wake`` starts one read of the 16
cells of the row named by ``challenge[3:0]``. The analog section is powered
only for the read, and the bits are shifted out after it is powered down
again.

Operation
---------

The sequencer synchronises ``wake`` to ``clk`` (1 MHz) and, on its rising
edge, latches ``challenge``, raises ``en`` and ``eq`` and selects the row and
column 0. Each column then has 20 clock cycles: ``eq`` ties both readout
inputs to ``vdda`` for the first cycles (five for column 0, two for the
others), the selected cell's branch currents develop voltages across the
pseudo-resistors, and ``latch_clk`` fires in the last cycle. Each slot is
read in two halves to cancel the readout's offset: the OTA's output for the
straight half is stored on two series capacitors, the swap then crosses the
cell's branches, and the latch sees the crossed half less the stored one,
minus twice the cell's difference with the offset gone. The StrongARM latch
resolves it and the bit is taken from ``q`` as ``latch_clk`` falls. After the sixteenth column ``en`` and every select fall,
and the 16 bits leave on ``dout``, column 0 first, while ``dout_valid`` is
high.

With ``enrol`` high at the ``wake`` edge the macro makes an enrolment read,
which marks the cells whose bits may flip later (see Enrolment mode) and
shifts out 16 mask bits after the 16 response bits.

A bit is 1 when the current of device A exceeds that of device B. The larger
current pulls its pseudo-resistor input lower, so the OTA takes ``inb`` on its
positive input.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdda``
     - supply
     - analog supply, 1.62 to 1.98 V
   * - ``vccd``
     - supply
     - logic supply, equal to ``vdda``
   * - ``vss``
     - ground
     - common ground
   * - ``clk``
     - input
     - sequencer clock, 1 MHz
   * - ``rst_n``
     - input
     - asynchronous reset, active low, powers the analog section down at once
       and is released on the second ``clk`` edge after it rises
   * - ``wake``
     - input
     - a rising edge starts one read; held high for at least two clock periods
   * - ``challenge[3:0]``
     - input
     - row address, held from the ``wake`` edge until ``busy`` rises
   * - ``tune[1:0]``
     - input
     - pseudo-resistor saturation current, 4 to 7 times the cell current
   * - ``enrol``
     - input
     - sampled with ``challenge`` at the ``wake`` edge; high selects an
       enrolment read
   * - ``dout``
     - output
     - response bits, column 0 first, then in an enrolment read the mask
       bits, column 0 first
   * - ``dout_valid``
     - output
     - high while ``dout`` carries a bit
   * - ``busy``
     - output
     - high from the synchronised ``wake`` until the last bit is shifted out

``vccd`` must be the same supply as ``vdda``. The kit buffer that carries
``q`` into the logic takes its input from the ``vdda`` domain, so with
``vccd`` 0.36 V above ``vdda`` its input stage conducts and draws about
40 nA at ff and 70 C. The macro has no level shifter.

Timing
------

.. list-table::
   :header-rows: 1

   * - Cycle after the synchronised ``wake`` edge
     - Action
   * - 0
     - ``en``, ``eq`` and the row select rise, column 0 is selected
   * - 5
     - ``eq`` falls
   * - 19
     - ``latch_clk`` is high for one cycle, bit 0 is taken as it falls
   * - 20k
     - column k is selected and ``eq`` is high for two cycles
   * - 20k + 19
     - bit k is latched
   * - 320
     - ``en`` and every select fall
   * - 321 to 336
     - ``dout_valid`` is high and ``dout`` carries bits 0 to 15

The synchroniser adds one to two cycles, so the first decision comes 21 to
22 us after the pin. ``clk`` must run until ``busy`` falls.

Every 20-cycle read slot is offset-cancelled in two halves. A swap between
the column multiplexer and the pseudo-resistors is straight in the first
half, while the reset switches of the output offset storage between the OTA
and the latch are closed (``oos`` high). They open at phase 11 and hold the
first half, the swap is crossed at phase 12, and the latch decides the
second half. Phase p is cycle 20k + p of the plain read:

.. list-table::
   :header-rows: 1

   * - Phase
     - ``swap``
     - ``oos``
     - Action
   * - 0 to 10
     - low
     - high
     - column k is selected and its straight half is stored, ``eq`` is high
       for the first cycles as above
   * - 11
     - low
     - low
     - the offset storage holds the first half
   * - 12 to 18
     - high
     - low
     - the crossed half settles
   * - 19
     - high
     - low
     - ``latch_clk`` is high and bit k is latched

``swap_n`` and ``oos_n`` are the complements of ``swap`` and ``oos`` in every
cycle. Outside a read and in reset ``swap`` and ``oos`` are low.

An enrolment read gives each column three 20-cycle reads:

.. list-table::
   :header-rows: 1

   * - Cycle after the synchronised ``wake`` edge, ``enrol`` high
     - Action
   * - 0
     - ``en``, ``eq``, the row select and the margin mirror's enable rise,
       column 0 is selected
   * - 60k
     - column k is selected and ``eq`` is high for two cycles (five for
       column 0)
   * - 60k + 19
     - the plain read of cell k is latched
   * - 60k + 20
     - the margin current is sunk from column line a
   * - 60k + 39
     - the first margin read is latched
   * - 60k + 40
     - the margin current is sunk from column line b
   * - 60k + 59
     - the second margin read is latched
   * - 960
     - ``en``, the margin enable and every select fall
   * - 961 to 992
     - ``dout_valid`` is high, ``dout`` carries the 16 response bits and
       then the 16 mask bits

Each of the three reads of a column is a full read slot with both halves,
as in the slot table above. The margin current is sunk on the column side of
the swap, so it stays with the cell's branch in both halves.

A read with ``enrol`` low keeps the plain timing above, bit for bit and
cycle for cycle. ``enrol`` is sampled once, with ``challenge``, and a change
after the edge has no effect on the read under way.

``rst_n`` clears every register at once, so ``en``, ``eq``, ``latch_clk`` and
every select fall as soon as it is asserted. Its release passes a two-flop
synchroniser, and the registers first capture on the third rising ``clk``
edge after ``rst_n`` rises. A ``wake`` that is high at the first ``clk`` edge
after ``rst_n`` rises counts as held through reset and starts nothing until
it has been low. A pulse on ``wake`` starts one complete read if any rising
``clk`` edge samples it high, and nothing otherwise, so it never starts a
partial read. An edge that reaches the pin while ``busy`` is high is ignored,
including one in the last two ``busy`` cycles, whose synchronised edge
arrives after ``busy`` has fallen. ``challenge`` is sampled once, at the
synchronised edge.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Netlist
     - Design
   * - cell
     - ``spice/tp_cell.spice``
     - entropy pair nfet_01v8 W 0.42 L 0.45, select and cascode pair W 1 L 0.5
   * - row bias
     - ``spice/tp_rowbias.spice``
     - switches the selected row's bias line to the replica gate and its
       select line to the cascode level, holds the other rows at ``vss``
   * - column multiplexer
     - ``spice/tp_colmux.spice``
     - pfet_01v8 pass pair, gates to ``vss`` when selected
   * - replica
     - ``spice/tp_replica.spice``
     - eight entropy units as a diode under eight cascode units, fed 80 nA,
       giving the row bias and the cascode level
   * - array
     - ``spice/tp_array.spice``, ``spice/tp_array_slice.spice``
     - full 16 x 16 array and the simulated slice, both wired from the
       cell, row bias, column multiplexer and replica
   * - pseudo-resistors
     - ``spice/tp_pseudores.spice``
     - pfet_01v8_lvt strings W 0.5 L 5 x 15 in triode, gates on a diode
       replica at the tune current (held at ``vss`` while powered down),
       200 fF MIM on each input, equalise switches at L 0.5
   * - swap
     - ``spice/tp_swap.spice``
     - four pfet_01v8 W 0.42 L 0.5 pass devices between the column lines and
       the pseudo-resistors, straight while ``swap`` is low, crossed while
       ``swap_n`` is low
   * - OTA
     - ``spice/tp_ota.spice``
     - single-stage fully differential, NMOS input pair, PMOS loads,
       continuous-time common-mode feedback from a differential-difference
       pair
   * - offset store
     - ``spice/tp_oos.spice``
     - 6.5 x 6.5 um MIM storage capacitor in series with each OTA output,
       transmission-gate reset switches (W 0.42 L 0.5) to ``vcm`` while
       ``oos`` is high, and ``vcm`` from two stacked nfet_01v8 diodes (W 0.42
       L 8) that draw current only while ``oos`` is high
   * - latch
     - ``spice/tp_latch.spice``
     - StrongARM with NMOS input pair and a NAND SR latch
   * - margin mirror
     - ``spice/tp_margin.spice``
     - a one-unit copy of the tune diode feeds a pmos mirror and a bank of
       five nfet_01v8 W 2 L 4 diodes, against which a stack of five such
       units in series gives 0.05 of the tune unit; an enable foot and a
       gate clamp on ``enrol``, two keepers, and two steering switches
       (W 0.42 L 0.5) to the two column lines, ahead of the swap
   * - reference
     - ``spice/tp_reference.spice``
     - beta multiplier (K = 8, res_high_po) with start-up, mirrors for 80 nA
       (array), 10 nA (tune) and 500 nA (OTA)
   * - sequencer
     - ``rtl/tp_sequencer.sv``
     - synthesisable SystemVerilog, built from sky130_fd_sc_hd

Characteristics
---------------

Figures from the CI run of commit 742bd0e (``.ci/run`` on a clean clone).
Every analog leaf is simulated from its extracted layout (capacitance only),
the kit buffers from the kit's own layout, and the full array, in the
power-down and cell benches, from its own drawn abutment. Since the leaves
are extracted, the whole-circuit benches' mismatch samples draw other
devices than in earlier runs. The read is run at tune code 11 unless a
condition names another code. The pseudo-resistance comes from the
pseudo-resistor bench on the drawn pair alone at code 00, in the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ (tt)
     - Max
     - Limit
   * - wake to first decision
     - every corner
     - 21.30 us
     - 21.30 us
     - 21.30 us
     - at most 25 us
   * - supply power during a read, analog section and control buffers
       (``vdda`` and ``vccd``); the sequencer's logic is not included (see
       Sequencer)
     - tt, 4 samples
     - 6.10 uW
     -
     - 6.62 uW
     - at most 25 uW
   * - powered-down ``vdda`` current of the reference, array,
       pseudo-resistors, OTA and latch (the swap, offset store, margin
       mirror, control buffers on ``vccd`` and sequencer not included)
     - 70 C, every corner
     - 0.66 nA
     - 1.98 nA
     - 10.38 nA
     - at most 100 nA
   * - entropy-device current
     - every corner, no mismatch
     - 7.69 nA
     - 9.45 nA
     - 12.26 nA
     - 5 to 20 nA
   * - reference start-up
     - every corner, supply ramp and ``en`` edges
     - 1.21 us
     - 1.42 us
     - 1.63 us
     - at most 5 us
   * - cell current difference, rms
     - tt, 8 samples of 32 cells
     -
     - 6.02 nA
     -
     -
   * - readout offset sigma before cancellation, as a current
     - tt, 24 samples
     -
     - 0.523 nA
     -
     - at most 0.2 of the cell figure
   * - residual offset sigma of the two-half read
     - 24 samples at tt, 8 at each extreme
     - 0.0143 nA
     - 0.0152 nA
     - 0.0187 nA
     - at most 0.015 of the cell figure (0.090 nA)
   * - residual offset of a sample
     - every corner, 4 samples
     - -0.040 nA
     -
     - -0.011 nA
     - -0.27 to 0.27 nA
   * - first half's unsettled share of the OTA output step
     - ss_cold, tune code 00, no mismatch
     -
     -
     - 0.316
     - at most 0.15 (unmet, out of reach)
   * - storage capacitance over the latch side's other load
     - every corner
     - 11.5
     - 13.2
     - 14.7
     - at least 10
   * - offset store's common-mode level
     - every corner
     - 0.738 V
     - 0.822 V
     - 0.906 V
     - 0.6 to 1.1 V
   * - readout offset drift, 27 C to 70 C, amplifier
     - ff_hot, sigma of 12 samples
     -
     -
     - 0.0131 nA
     - at most 0.055 nA
   * - OTA differential gain, 1 kHz
     - every corner
     - 39.9 dB
     - 40.2 dB
     - 40.6 dB
     - at least 30 dB
   * - common-mode loop phase margin
     - every corner
     - 71.5 deg
     - 76.0 deg
     - 80.1 deg
     - at least 60 deg
   * - pseudo-resistor saturation, code 00
     - every corner, 10 nA tune unit
     - 4.00 units
     - 4.16 units
     - 4.30 units
     - at least 3.7 units
   * - pseudo-resistance at 10 nA, code 00
     - every corner
     - 5.83 MOhm
     - 6.10 MOhm
     - 6.66 MOhm
     -
   * - bit 0's latched difference short of twice its settled one
     - ss_cold, every tune code
     - 0.075
     -
     - 0.367
     - at most 0.1 (unmet, out of reach)
   * - judged cells read wrong
     - every corner and tune code, 2 to 4 samples
     -
     - 0
     -
     - 0

A cell is judged when its current difference exceeds three times 0.58 nA,
the readout offset sigma before cancellation that the specification's rows
hold the read to (1.11 times the measured 0.523 nA at code 11), and again
when it exceeds three times 0.021 nA, 1.1 times the largest residual sigma.
Between 8 and 13 of the 16 cells of a read were judged against the first,
16 against the second, and every one of them was read with the sign of its
current difference.

The residual bench drives the swap through a cell's 10 nA plus and minus half
a step, with 3 GOhm and 40 fF on each column line (the drawn array's 25 fF
and the 15 fF route), and bisects the step to 0.002 nA on the latch's
decision after one whole slot from an equalised start. The first half's
unsettled share and bit 0's latched difference miss the plan's budgets,
because the plan's slot gives each half less time than the inputs need at
ss_cold (Known limits). Neither moves a decision.

.. figure:: read_slot.png

   The slot of bit 1 in a read at tt, first mismatch sample: ``oos`` falls at
   11 us and the swap crosses at 12 us, the OTA's outputs move from the
   straight half to the crossed half, and the latch side of the storage
   capacitors holds the common-mode level until ``oos`` falls and then
   follows the change, which the latch takes at 19 us (the read of the CI run
   of commit 742bd0e, drawn by ``tools/plot_read_wave.py``).

.. figure:: read_tt.png

   Branch-current difference of each cell and the bit read, for two mismatch
   samples at tt and tune code 11, with the readout core extracted (the
   reads of ``make read`` at commit 7d8608d, drawn by ``make plots``, which
   runs ``tools/plot_read.py``). The grey band holds the cells within three
   readout-offset sigmas (3 x 0.52 nA), which the read is not held to.

.. figure:: read_wave.png

   One read at tt, tune code 11, first mismatch sample, from ``wake`` to the
   last shifted bit: each column's ``eq`` pulse pulls both inputs to
   ``vdda``, the cell's currents then pull them apart, and ``latch_clk``
   takes the bit 19 cycles into the column (the read of the CI run of commit
   742bd0e, drawn by ``tools/plot_read_wave.py``).

PUF statistics
--------------

The response statistics come from the error-and-noise model (``python3 -m
model``, the ``model`` bench), which CI runs at each corner with two mismatch
samples. At the corner's process, resistor and capacitor models it simulates
the 256 cells of the array, sixteen cancelled readouts through one two-half
bit slot, sixteen latches, eight readouts before cancellation for comparison,
the read path's noise and the 16 cells of one read, each deck with its own
seed, and mismatch-free copies of the cells, one cancelled readout, one
readout and one latch. It then draws
11,200 chips of 256 cells from a seed derived from the sample's mismatch seed
and the corner's name, so every corner and sample draws chips of its own and
a rerun draws the same ones. Each chip is enrolled with one read at 27 C and
1.8 V, and the first 1000 are read again at each of the eight conditions
below. A bit is 1 when IA - IB, plus the chip's residual offset and the
read's noise, is positive. The figures of the first table are model figures
from the CI run of commit 742bd0e, one value for each of the two mismatch
samples, with every block simulated from its extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - mean inter-chip FHD, all pairs of 1000 chips
     - 0.50002, 0.49996
     - 0.49999, 0.50002
     - 0.50003, 0.49996
     - 0.48 to 0.52
   * - worst bit error rate over the eight conditions
     - 0.71%, 0.77%
     - 0.76%, 0.77%
     - 0.72%, 0.78%
     - at most 2% (stretch 0.5%)
   * - per-chip entropy, 11,200 chips
     - 0.99995, 0.99996
     - 1.00002, 1.00003
     - 1.00000, 0.99994
     - stretch at least 0.9999
   * - Shannon entropy of the pooled bits
     - 0.99999, 0.99999
     - 0.99998, 0.99998
     - 1.00000, 0.99999
     - 
   * - amplifier-input error over the larger of 15% and 2 mV, 16 cells
     - 0.043, 0.049
     - 0.066, 0.057
     - 0.051, 0.052
     - at most 1
   * - the same at 0 C and 1.98 V
     - 0.043, 0.045
     - 0.047, 0.045
     - 0.039, 0.047
     - at most 1
   * - error rate of the same chips read without noise
     - 0.05%, 0.05%
     - 0.05%, 0.05%
     - 0.08%, 0.06%
     - 
   * - read noise of a typical cell, rms (estimate from .noise)
     - 0.081, 0.089 nA
     - 0.075, 0.080 nA
     - 0.091, 0.101 nA
     - 
   * - spread of the chips' share of ones over that of independent bits
     - 1.007, 1.006
     - 0.993, 0.991
     - 1.000, 1.009
     - at most 1.10

The spread behind these figures, each with its standard error, and the
systematic part from the mismatch-free runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cell log-ratio sigma, ln(IA/IB), 256 cells
     - 0.564 +/- 0.025, 0.562 +/- 0.025
     - 0.553 +/- 0.024, 0.551 +/- 0.024
     - 0.571 +/- 0.025, 0.569 +/- 0.025
   * - cell log-ratio, sample mean
     - 0.021 +/- 0.035, 0.030 +/- 0.035
     - 0.021 +/- 0.035, 0.029 +/- 0.034
     - 0.021 +/- 0.036, 0.030 +/- 0.036
   * - cell current, mismatch-free
     - 9.45 nA
     - 8.53 nA
     - 10.78 nA
   * - residual offset sigma, sixteen cancelled readouts with their latches
     - 0.0130 +/- 0.0024, 0.0169 +/- 0.0031 nA
     - 0.0143 +/- 0.0026, 0.0183 +/- 0.0033 nA
     - 0.0127 +/- 0.0023, 0.0168 +/- 0.0031 nA
   * - residual offset, mismatch-free
     - 0.0212 nA
     - 0.0270 nA
     - 0.0156 nA
   * - residual offset, sample mean
     - 0.0132 +/- 0.0032, 0.0102 +/- 0.0042 nA
     - 0.0193 +/- 0.0036, 0.0160 +/- 0.0046 nA
     - 0.0077 +/- 0.0032, 0.0056 +/- 0.0042 nA
   * - residual offset drift from 27 C to 70 C at the corner's supply, sigma
     - 0.0008 +/- 0.0001, 0.0008 +/- 0.0002 nA
     - 0.0008 +/- 0.0001, 0.0010 +/- 0.0002 nA
     - 0.0012 +/- 0.0002, 0.0011 +/- 0.0002 nA
   * - readout offset sigma before cancellation, eight readouts with their latches
     - 0.479 +/- 0.128, 0.307 +/- 0.082 nA
     - 0.443 +/- 0.118, 0.296 +/- 0.079 nA
     - 0.521 +/- 0.139, 0.321 +/- 0.086 nA
   * - readout offset before cancellation, mismatch-free
     - 0.0004 nA
     - 0.0004 nA
     - 0.0005 nA
   * - readout offset drift before cancellation, 27 C to 70 C, sigma
     - 0.0082 +/- 0.0022, 0.0061 +/- 0.0016 nA
     - 0.0074 +/- 0.0020, 0.0059 +/- 0.0016 nA
     - 0.0099 +/- 0.0026, 0.0070 +/- 0.0019 nA

The cell model keeps, for every cell, the log-ratio ln(IA/IB) and the log
common current at six operating conditions (27 C and 1.8 V, 0 C, 70 C,
1.62 V, 1.98 V, and 70 C with 1.62 V) on one mismatch sample. It draws new
cells from a joint Gaussian whose means are the mismatch-free run's and whose
covariance is the sample's, and carries them to any condition piecewise
linearly in temperature and supply, with a bilinear cross term scaled from
the 70 C, 1.62 V run. The residual offset of a chip is drawn the same way from
sixteen cancelled readouts. Each runs one two-half bit slot at each condition,
and its residual is the difference at its latch's inputs, less its latch's
bisected threshold, over the mismatch-free readout's gain there, so it holds
the swap, the pseudo-resistors, the amplifier, the offset store and the latch. The model gives the chip's replica no mismatch
draw: every chip carries the mismatch-free cell current, where two samples' own
replicas put it 13% above and 22% below at tt (figure recorded with
commit 00e5344), which moves the error rate by
about 0.03 points. The amplifier-input agreement carries the 16 cells of one
read from the six conditions to the corner's own supply and temperature and
passes them through triode fits of the same readout's pseudo-resistors,
V = Vov (1 - sqrt(1 - I/Isat)). At tt the corner's condition is the enrolment
condition, where the model holds the measured currents themselves, so the
same 16 cells are also read at 0 C and 1.98 V, a condition that the model
reaches only through its weights' extrapolation and cross term. There the
error ratio is 0.039 to 0.047 over the three corners (CI run of commit 742bd0e). The ratio
is not sensitive to every error of the weights, because a cold read raises
a cell's log-ratio by about a tenth and lowers its current by about as
much, so IA - IB moves little (design notes, Agreement at an extrapolated
condition).

The noise is an estimate from .noise of the read path, because ngspice has no
periodic noise analysis and its devices are silent in transient. Flicker
noise is integrated from 1/(2 pi x 10 years), which is 5.0e-10 Hz, because a
bit is read years after enrolment. The flicker of the two entropy devices is
78 to 84% of the noise power and is scaled with IA^2 + IB^2 of each drawn
cell, their shot noise with IA + IB. The estimate leaves out three sources:
random telegraph noise, which in entropy devices of 0.19 um2 can come from a
few traps and is not Gaussian; the error of the BSIM flicker law carried nine
decades below 1 Hz, where it was never fitted; and the latch's own noise at
its decision.

.. figure:: model_fhd.png

   Fractional Hamming distance over all 499,500 pairs of 1000 model chips,
   first mismatch sample at each corner (CI run of commit 3f4514e, drawn by
   ``make model_plots``, which runs ``tools/plot_model.py``).

.. figure:: model_ber.png

   Bit error rate at each of the eight conditions against enrolment at 27 C
   and 1.8 V, first mismatch sample at each corner (same run and script).

The error rate is nearly the same at every condition, so it is set by the
read noise rather than by temperature or supply. The error-rate stretch is
missed and is out of reach for this cell: the entropy devices' flicker noise
and their threshold mismatch both scale as 1/sqrt(W L) in weak inversion, so
neither their area nor their current moves the ratio that sets the error
rate (design notes, Stretch error rate). A chip's bits share one readout
offset, so the share of ones spreads from chip to chip by 0.038 to 0.049
against 0.031 for independent bits, and the entropy stretch, which judges
the per-chip entropy below, is missed.

Uniformity and randomness
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this part come from the model runs of the CI run of commit
742bd0e, one value for each of the two mismatch samples at each corner, with
the standard error from the chips' own spread. The model reads its 11,200
chips with the residual offset of the two-half read, drawn from sixteen
cancelled readouts. The per-chip entropy is the mean over chips of the binary
entropy of each chip's share of ones, plus 1 minus the same mean for fair
independent bits (0.997177, exact over the binomial distribution of 256
bits), so fair chips give 1 whatever their count of bits, and a sampled
value can exceed 1 by its standard error. The pooled entropy takes all bits
of all chips as one source, so a chip that leans towards ones weighs against
another that leans towards zeros. Bit-aliasing is, for each of the 256
positions, the share of chips whose bit is 1. The model draws every cell
alike, so it gives no position a lean of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Fair independent bits
   * - per-chip entropy
     - 0.99995 +/- 0.00004, 0.99996 +/- 0.00004
     - 1.00002 +/- 0.00004, 1.00003 +/- 0.00004
     - 1.00000 +/- 0.00004, 0.99994 +/- 0.00004
     - 1 (stretch 0.9999)
   * - spread of a chip's share of ones
     - 0.0315 +/- 0.0002, 0.0314 +/- 0.0002
     - 0.0310 +/- 0.0002, 0.0310 +/- 0.0002
     - 0.0312 +/- 0.0002, 0.0315 +/- 0.0002
     - 0.0313
   * - spread ratio to independent bits
     - 1.007 +/- 0.007, 1.006 +/- 0.007
     - 0.993 +/- 0.007, 0.991 +/- 0.007
     - 1.000 +/- 0.007, 1.009 +/- 0.007
     - 1 (at most 1.10)
   * - bit-aliasing, mean over positions
     - 0.5019 +/- 0.0003, 0.5015 +/- 0.0003
     - 0.5026 +/- 0.0003, 0.5026 +/- 0.0003
     - 0.5006 +/- 0.0003, 0.5017 +/- 0.0003
     - 0.5
   * - bit-aliasing, spread over positions
     - 0.00470 +/- 0.00021, 0.00529 +/- 0.00023
     - 0.00500 +/- 0.00022, 0.00480 +/- 0.00021
     - 0.00447 +/- 0.00020, 0.00480 +/- 0.00021
     - 0.00472
   * - Shannon entropy of the pooled bits
     - 0.99999, 0.99999
     - 0.99998, 0.99998
     - 1.00000, 0.99999
     - 1
   * - residual offset sigma, sixteen cancelled readouts
     - 0.0130, 0.0169 nA
     - 0.0143, 0.0183 nA
     - 0.0127, 0.0168 nA
     - 
   * - residual offset, mismatch-free
     - 0.0212, 0.0212 nA
     - 0.0270, 0.0270 nA
     - 0.0156, 0.0156 nA
     - 

The mismatch-free residual, 0.016 to 0.027 nA, moves every chip alike, so
the mean bit-aliasing sits 0.0006 to 0.0026 above one half. Before
cancellation the chips' shares of ones spread 1.25 to 1.47 times as widely
as independent bits (model runs at tt and ss_cold of commit 29fddaa).

Each randomness test of NIST SP 800-22 rev 1a (section 2) is run on 700
sequences of 4096 bits, each the enrolled bits of 16 consecutive model
chips, chip after chip, and on 700 sequences of fair bits from a fixed seed
of their own. The parameters are those the standard recommends for n =
4096: blocks of 128 bits for the block frequency test, blocks of 8 bits for
the longest run of ones, m = 9 for the serial test and m = 6 for approximate
entropy. A sequence passes a test when its P-value is at least 0.01. The
serial and cumulative sums tests give two P-values each, and each is counted
as a test of its own. For 700 sequences the acceptable proportion of the
standard's section 4.2.1, 0.99 - 3 sqrt(0.99 x 0.01 / 700), is 0.9787. The
proportions are printed rows that gate nothing, because fair bits miss that
bound in a few tests in a hundred.

.. list-table::
   :header-rows: 1

   * - Test
     - tt
     - ss_cold
     - ff_hot
     - Fair bits
   * - frequency (monobit)
     - 0.9843, 0.9900
     - 0.9871, 0.9857
     - 0.9900, 0.9843
     - 0.9914
   * - frequency within a block
     - 0.9857, 0.9886
     - 0.9914, 0.9900
     - 0.9929, 0.9829
     - 0.9929
   * - runs
     - 0.9914, 0.9843
     - 0.9971, 0.9829
     - 0.9857, 0.9857
     - 0.9929
   * - longest run of ones in a block
     - 0.9943, 0.9843
     - 0.9857, 0.9914
     - 0.9914, 0.9900
     - 0.9871
   * - discrete Fourier transform (spectral)
     - 0.9929, 0.9857
     - 0.9843, 0.9871
     - 0.9871, 0.9857
     - 0.9900
   * - serial, first P-value
     - 0.9857, 0.9900
     - 0.9957, 0.9914
     - 0.9929, 0.9814
     - 0.9929
   * - serial, second P-value
     - 0.9914, 0.9886
     - 0.9886, 0.9914
     - 0.9986, 0.9843
     - 0.9943
   * - approximate entropy
     - 0.9857, 0.9943
     - 0.9857, 0.9914
     - 0.9929, 0.9914
     - 0.9886
   * - cumulative sums, forward
     - 0.9843, 0.9943
     - 0.9871, 0.9857
     - 0.9914, 0.9857
     - 0.9871
   * - cumulative sums, reverse
     - 0.9871, 0.9929
     - 0.9843, 0.9843
     - 0.9886, 0.9886
     - 0.9929

Every test passes the acceptable proportion at every corner and sample, as
the fair bits do. Before cancellation the tests that see a sequence's share
of ones failed: frequency within a block passed 62 to 86% of sequences and
cumulative sums 90 to 96% (same runs of commit 29fddaa). Each test
reproduces the worked examples of the standard's section 2
(``tests/test_randomness.py``).

Temperature drift
-----------------

Each cell's two currents follow exp((Vgs - Vth)/(n UT)), so the ratio of the
branch currents, which holds the bit, goes as exp(dVth/(n UT)). The thermal
voltage grows by 26% from 0 C to 70 C, so the logarithmic spread of the cells
shrinks by about a fifth at the hot end. A pure scaling keeps every sign, but
threshold mismatch with a temperature coefficient of its own, and the
mobility and body terms that differ between the two devices, move cells that
sit close to zero across it. The cell current itself is held near 10 nA at
every corner by the replica, whose current comes from the reference (7.7 to
12.3 nA over the corners). The readout adds little drift of its own: its
input-referred offset moves by 0.0131 nA (sigma over 12 samples at ff_hot,
amplifier alone) between 27 C and 70 C, 0.22% of the cell sigma, and the
latch adds a little (the model's figures above). These figures and the error
rates below are from the CI run of commit 742bd0e.

Read without noise, the model's chips flip 0.05 to 0.08% of their bits at worst
over the eight conditions, which is what temperature and supply alone cost
this weak-inversion cell. With noise the worst error rate is 0.78%. The
gate-tunneling original reports an average error rate of 0.0163% over 1.0 to
1.3 V and 10 to 70 C, and 0.3418% at its worst (100 C, 1.2 V), on a 65 nm
process (*QT-PUF: Quantum Tunneling Leakage Based PUF for Implantable IoMT
Devices*, Results, 64x64 PUF Array Evaluation), because tunneling current
barely depends on temperature.

Enrolment mode
--------------

A host derives its key from the macro's bits, so it must use only bits that
never flip. An enrolment read marks them once. Each cell is read plainly,
then with a margin current sunk from column line a, which moves the decision
as a larger IA would, then with it sunk from column line b. The current is
sunk ahead of the swap, so it swaps with the cell and is not cancelled with
the offset. The two margin reads agree only when the cell's input, IA - IB
plus the residual offset, exceeds the margin, and then the cell's mask bit
is 1. The margin is 0.05 of the
reference's tune unit (about 0.5 nA at tt), so it tracks the cell current at
every corner. One mirror feeds both switches, so its mismatch scales the
margin and never offsets it. The mirror is enabled with ``en`` at the start
of an enrolment read and draws nothing in a plain read, whose timing it
leaves unchanged.

At enrolment the host reads each of the 16 rows with ``enrol`` high and
stores the 16 response bits and the 16 mask bits of each row. Later it reads
with ``enrol`` low and uses only the bits whose mask bit is 1. The mask
holds no response bit, only which cells lie near their decision threshold.

The model's figures come from the CI run of commit 742bd0e (1000 chips
enrolled at 27 C and 1.8 V and read at the eight conditions of PUF
statistics, two mismatch samples a corner). Each chip's margin is drawn
about the design's with the mirror's spread (0.09 of the margin, from the
leaf's bench). The kept bits' error rate is the mean, over the kept cells,
of each cell's probability that the read's noise flips it, with its
standard error from the chips' spread. The flips counted in the same draws
are given beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - margin, mismatch-free reference
     - 0.545 nA
     - 0.494 nA
     - 0.619 nA
     -
   * - share of cells kept
     - 0.9153, 0.9152 (+/- 0.0006)
     - 0.9133, 0.9142 (+/- 0.0006)
     - 0.9167, 0.9180 (+/- 0.0006)
     - at least 0.90
   * - worst error rate of the kept bits over the eight conditions
     - 0.00013%, 0.00056%
     - 0.00015%, 0.00026%
     - 0.00009%, 0.00019%
     - at most 0.01%
   * - kept bits flipped in the draws, worst condition, of about 234,000
     - 0, 2
     - 2, 0
     - 0, 1
     -

The kept share and the error rate trade against each other through the
margin, and the figure below shows it. A margin of 0.04 of the tune unit
keeps 0.931 to 0.934 of the cells with an error rate of 0.0012 to 0.0019%,
and 0.06 keeps 0.896 to 0.901, below the limit in four of the six runs.

.. figure:: model_margin.png

   Share of cells kept and worst error rate of the kept bits against the
   margin, 1000 model chips at each corner's first mismatch sample (CI run
   of commit 3f4514e, drawn by ``make model_plots``, which runs
   ``tools/plot_model.py``). The dotted line is the design's margin, the
   dashed lines the limits.

The ``enrol`` bench runs the whole circuit, with the sequencer co-simulated,
in an enrolment read of the first six columns, which takes about as long as
a plain read (about 5 min of CPU at tt with every core busy). Each read cell's
input as the cancelled read decides it is measured at operating points, as
the mean of a search with the swap straight and one with it crossed, and a bench sink places columns 2 to 5
at chosen distances from the margin, because random cells rarely fall inside
it. A cell must be kept with the right bit when its input exceeds the
design's margin by three sigmas of the latch threshold (3 x 0.08 nA), and
masked when it lies inside the margin by as much. Figures from the same CI
run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - wrong marks, six columns, 2 samples
     - 0, 0
     - 0, 0
     - 0, 0
     - 0
   * - cells judged stable, unstable
     - 4 and 2, 4 and 2
     - 4 and 2, 4 and 2
     - 4 and 2, 4 and 2
     - at least 3 and 2
   * - margin seen by the amplifier over the tune unit
     - 0.0492, 0.0484
     - 0.0461, 0.0454
     - 0.0525, 0.0515
     - 0.04 to 0.06
   * - difference of the margins on the two column lines, over the margin
     - -0.0014, 0.0008
     - -0.0013, 0.0010
     - -0.0012, 0.0028
     -

On the margin leaf alone (``signoff/tattlepair_readout.toml``, extracted,
same CI run) the margin is 0.0507, 0.0477 and 0.0538 of the tune unit at tt,
ss_cold and ff_hot, with a sigma of 0.0044 over eight mismatch samples at
tt. The off switches draw at most 2.8 pA from an input at ff_hot, and 19 us
after each margin edge the input difference is within 0.3% of its settled
step at ss_cold and tune code 00, the first margin read of column 0
included, which comes 20 us after the mirror is enabled. In a plain read
the leaf draws 26 pA at tt (operating points of its bench with ``enrol``
low, with the leaf and without it).

.. list-table::
   :header-rows: 1

   * - Energy at tt
     - Value
   * - plain read, wake pin to the last shifted bit, four mismatch samples
     - 2.11, 2.09, 2.09, 1.94 nJ
   * - enrolment read, from its first six columns, two mismatch samples
     - 6.36, 6.34 nJ

The enrolment read's energy is that of its first column, wake-up included,
plus fifteen times the mean of columns 1 to 5. Both figures leave out the
sequencer's own logic (see Sequencer) and the enrolment read's 32 shift
cycles, in which only the logic runs.

Layout
------

Every analog leaf is drawn by ``tools/draw_layout.py`` (``make layout``), one
top cell a leaf on the kit's layers, and the abutted array is drawn by the
same script as one more top cell. The leaves are checked by two analog
configurations, ``signoff/tattlepair_readout.toml`` (the readout core with
its input swap and output offset store, and the margin mirror) and
``signoff/tattlepair_macro.toml`` (the tile, the replica, the row driver, the
column multiplexer and the reference), with Magic's full
rules, the kit's KLayout manufacturing deck, LVS in netgen and a
capacitance-only extraction, and each has one row or more on its own
extraction. Neither deck runs the kit's licon.15 (0.1 um of npc round every
poly contact), so ``make test`` runs it with KLayout, as the kit's full deck
words it, on all twelve drawn cells; none gives a marker (``make test`` at
commit df1708c). The array is
the only cell of ``signoff/tattlepair_array.toml``, where its DRC and its LVS
run on the whole abutment against ``spice/tp_array.spice``. Every bench of
the models configuration simulates the extracted leaves, and the full-array
benches simulate the array extracted as a whole. The kit's buffers on the
control lines are simulated from the kit's own layout, extracted the same
way. Areas and checks below come from the CI run of commit 742bd0e.

.. list-table::
   :header-rows: 1

   * - Cell
     - Matching and abutment
     - Area
   * - ``tp_cell``
     - MA and MSA on the ``bla`` side, MB and MSB on the ``blb`` side,
       mirrored about the tile's axis, each device with a poly dummy at its
       outer end contacted onto its gate's row line; ``bla`` and ``blb`` on
       metal 2 through the tile's height, ``vss``, ``rb`` and ``rs`` on
       metal 1 through its width, so that abutment builds the array
     - 14.4 um2 (3.6 x 4.0 um)
   * - ``tp_replica``
     - four tiles wired as the eight diode and eight cascode units, so the
       units have the cells' surroundings, with the enable logic above
     - 101.2 um2 (14.4 x 7.0 um)
   * - ``tp_rowbias``
     - as tall as the tile, ``rb``, ``rs`` and ``vss`` leaving at the tile's
       lines, the shared lines on metal 2 through its height
     - 44.9 um2 (11.2 x 4.0 um)
   * - ``tp_colmux``
     - as wide as the tile, ``bla`` and ``blb`` entering at the tile's lines,
       ``outa``, ``outb`` and ``vdda`` across its width
     - 11.5 um2 (3.6 x 3.2 um)
   * - ``tp_array``
     - 16 x 16 tiles by abutment, the row drivers stacked at the rows' left
       ends, the multiplexers along the columns' lower ends, the replica over
       the top left corner
     - 5108.2 um2 (68.8 x 74.2 um)
   * - ``tp_reference``
     - ``xn1`` between four ``xn2`` units on each side with a dummy at each
       end; the 41 pmos mirror units in two rows about a shared gate bus,
       each row mirrored about its middle, the cell, tune and core units in
       the middle and the tail units at both sides, dummies at the ends; the
       eight 92 um resistor segments straight and side by side
     - 2058.3 um2 (101.1 x 20.4 um)
   * - ``tp_pseudores``
     - the two strings and the replica interdigitated segment by segment
       (A R B, then B R A, row by row) with a dummy at both ends of each row,
       the two MIMs mirrored about the middle
     - 2047.6 um2
   * - ``tp_ota``
     - input pair common-centroid (A B B A fingers of W 2) with dummies, loads
       in a cross-quad over two rows, CMFB pair in A B B A
     - 4584.0 um2
   * - ``tp_latch``
     - input pair, cross-coupled pairs and precharge devices mirrored about
       one axis, ``xp`` and ``xn`` tracks shielded and equally loaded
     - 188.6 um2
   * - ``tp_margin``
     - diode and stack units interleaved in one row (two diodes, one stack
       unit) between dummies, the pmos mirror's six fingers common-centroid
       in one well with a tap at each end, the switch pair mirrored about its
       shared drain
     - 1023 um2
   * - ``tp_swap``
     - the four pass devices in one row and one well, the straight pair at
       the ends and the crossed pair between them, so that the row is
       mirror-symmetric in ``a`` and ``b``
     - 34.1 um2 (6.4 x 5.3 um)
   * - ``tp_oos``
     - one half (storage capacitor over its two reset switches) copied
       mirrored about the cell's axis, where the pfets' well tap stands, and
       the common-mode level generator in two rows under the substrate tap
     - 217.0 um2 (14.8 x 14.7 um)

The input swap and the output offset store are drawn by
``tools/layout/cancel.py``. In the swap every terminal rises to its own metal 2
track above the row. In the offset store each capacitor's bottom plate
(metal 3, the latch side) is widened down over the via of its ``outp`` or
``outn`` track, and the top plate (``inp`` or ``inn``) leaves on metal 4 at the
outer upper corner. The two capacitors stand 1.48 um apart, which Magic's
capm.11 asks (1.34 um from a capacitor to another's bottom plate).

The level generator is one circuit for both halves and stands under the
substrate tap, away from the storage nodes. ``xtop`` fills the upper row and
``xbottom`` the lower one, with ``xfoot`` beside it. ``vdda`` comes down the
axis on metal 2 from the well tap. The ``vcm`` and ``oos`` tracks are carried
past the switch row in both halves and drop to the generator on metal 1, so
that they cross ``outp`` and ``outn`` alike, although only one riser of
``oos`` is used. ``outp`` carries 7.735 fF of wiring and ``outn`` 7.742 fF,
4.106 fF of each to its own top plate. The 6 aF between them comes from the
generator's own wiring, which is not mirrored.

The two cells' areas above and their rows below come from the run of
``signoff/tattlepair_readout.toml`` on commit fbba073, which ended SIGNOFF
PASS and gave the readout core 8094.3 um2 against its 10000 um2 goal. The
level (``oos_level``) is that of a leaf with ``oos`` high, and the other two
offset store rows hold their sources at that level.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - on resistance of a conducting swap device (``swap_on``)
     - straight and crossed, 200 mV under ``vdda``
     - 27.3 kohm
     - 43.3 kohm
     - 20.2 kohm
     - at most 100 kohm
   * - current drawn from a column by the off swap pair (``swap_leak``)
     - columns 20 and 200 mV under ``vdda``
     -
     -
     - 0.135 pA
     - at most 10 pA
   * - storage capacitance over the rest of the latch-side load
       (``oos_cap_ratio``)
     - 10 mV steps, latch in precharge
     - 13.2 (91.6 fF over 6.94 fF)
     - 14.7 (104.4 fF over 7.10 fF)
     - 11.5 (79.8 fF over 6.94 fF)
     - at least 10
   * - change of a held 100 mV difference over 8 us (``oos_droop``)
     - reset switches off
     -
     -
     - 0.000025 mV
     - at most 1 mV
   * - common-mode level (``oos_level``)
     - ``oos`` high
     - 0.822 V
     - 0.738 V
     - 0.906 V
     - 0.6 to 1.1 V

The simulated array slice holds the selected row's sixteen extracted tiles,
the selected row's driver and one driver for the unselected rows, the sixteen
multiplexers and the replica. ``tools/make_arrays.py`` lumps the rest from
the extractions of the tile and the row driver: on each column line the
wiring of fifteen tiles to ``vss`` (9.5 fF) and between ``bla`` and ``blb``
(1.3 fF), and the fifteen unselected cells as devices of ``m=15`` with the
drawn tile's junction areas and perimeters; the unselected rows' lines with
the wiring of 240 tiles; and the shared bias lines with the wiring of the
fourteen row drivers that the slice leaves out. The route from the array's
edge to the readout is not drawn and keeps an estimate of 15 fF on each
input. The benches simulate the slice's wiring over the leaves' extractions
(``build/netlists/tp_array_slice.spice``).

.. figure:: layout_tp_cell.png

   ``tp_cell`` (``make layout_plots`` on the drawing of commit cb06fd0, which
   runs ``tools/plot_layout.py``).

.. figure:: layout_tp_array.png

   ``tp_array``: the replica at the top left, the row drivers down the left
   side, the multiplexers along the bottom.

.. figure:: layout_tp_reference.png

   ``tp_reference``: the resistor segments across the top, the mirror rows
   and the nmos pair below them.

.. figure:: layout_tp_pseudores.png

   ``tp_pseudores`` (``make layout_plots`` on the drawing of commit 034d6d2, which runs
   ``tools/plot_layout.py``; later commits draw the same geometry).

.. figure:: layout_tp_ota.png

   ``tp_ota``.

.. figure:: layout_tp_latch.png

   ``tp_latch``.

.. figure:: layout_tp_margin.png

   ``tp_margin`` (``make layout_plots`` on the drawing of commit 053b270).

.. figure:: layout_tp_swap.png

   ``tp_swap``: the well tap along the bottom, the pass devices above it and
   their six tracks (``make layout_plots`` on the drawing of commit d241a15).

.. figure:: layout_tp_oos.png

   ``tp_oos``: the two storage capacitors over the reset switches, the
   substrate tap under them and the level generator's two rows along the
   bottom (``make layout_plots`` on the drawing of commit fbba073).

Sequencer
---------

The sequencer's analog controls are registered from its next state, so none
of them glitches. Its ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``, ``rst_n``, ``wake``, ``challenge[3:0]``, ``enrol``
     - input
     - the macro's pins of the same names
   * - ``q``
     - input
     - the latch's decision, taken as ``latch_clk`` falls
   * - ``en``
     - output
     - powers the analog section during a read
   * - ``eq``
     - output
     - equalises the readout inputs
   * - ``latch_clk``
     - output
     - fires the latch, one cycle at phase 19 of a slot
   * - ``row_sel[15:0]``
     - output
     - row select, one-hot during a read
   * - ``col_sel_n[15:0]``
     - output
     - column select, active low, one-cold during a read
   * - ``mode_enrol``
     - output
     - enables the margin mirror for an enrolment read
   * - ``margin_a``, ``margin_b``
     - output
     - sink the margin current from column line a or b
   * - ``swap``
     - output
     - high: the swap is crossed
   * - ``swap_n``
     - output
     - complement of ``swap``
   * - ``oos``
     - output
     - high: the output offset storage's reset switches are closed
   * - ``oos_n``
     - output
     - complement of ``oos``
   * - ``dout``, ``dout_valid``, ``busy``
     - output
     - the macro's pins of the same names

The sequencer (``rtl/tp_sequencer.sv``) is synthesised and placed and routed
on sky130_fd_sc_hd by the stock OpenROAD flow (``make flow``, which runs
``benches/sequencer_flow.py`` with ``tools/flow/``), timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5%
derate. The flow's ``lvs`` target is not run, because its sky130hd deck
can't read a resistor of the cells' CDL, so the routed netlist has no LVS.
Figures from the CI run of commit 742bd0e, with the enrolment mode and the two-half read's controls:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells (taps and fill excluded)
     - 538
   * - die
     - 112.85 x 112.85 um (core 108.1 x 106.08 um)
   * - worst setup slack, slow and fast, 5% derate
     - 99.489 ns
   * - worst hold slack, slow and fast, 5% derate
     - 0.097 ns
   * - detailed-router violations
     - 0
   * - power at tt, 0.1 toggles a period on every input (estimate)
     - 11.8 uW

The setup slack is set by a 100 ns bound on the asynchronous ``wake`` path
into the synchroniser. The power estimate uses OpenSTA's default activity,
not a simulated read, and it includes the clock tree and registers, which
draw power whenever ``clk`` runs, so ``clk`` should be stopped between
reads.

The sequencer's own testbench (``benches/sequencer_tb.py``, cocotb on Icarus
Verilog) reads all 16 challenges of a model chip through a Python stand-in of
the analog macro, whose ``q`` follows the chip's bits. It compares each
shifted response with the model's row and every output with the timing table
above, and it checks the analog protocol (one row and one column, ``eq``
before every latch, the row held for the whole read). It also covers short
``wake`` pulses, ``wake`` held high through reset and raised soon after it,
a challenge changed after ``busy`` rises, ``wake`` edges during ``busy``
(including the last three cycles) and reset during a read. For the
enrolment mode the stand-in answers each margin read from the model chip's
inputs and the margin, and the testbench checks enrolment reads of six
challenges (response and mask against the model chip's own stable cells),
``enrol`` toggled between reads and changed after the ``wake`` edge, ``wake``
edges and reset during an enrolment read, and a plain read after an
enrolment read that matches the one before it bit for bit and cycle for
cycle. The reset test (``benches/sequencer_reset.py``) checks every output,
the margin lines included, for X or Z in reset and 0, 1, 5 and 25 cycles
after it. In the same CI run the testbench made 570 checks in 13 tests with
no failure, the reset test found no unknown output, and the planted fault
that reverses the shift-out order failed 76 checks.

Known limits
------------

- Every analog leaf and the kit buffers are simulated from their extracted
  layout. The top-level assembly (the blocks' placement, the 30 kit buffers'
  places and the routes between blocks) is not drawn, so the route from the
  array to the readout keeps an estimate of 15 fF on each input. The
  extraction is capacitance only.
- The read noise is dominated by the entropy devices' flicker noise, which
  .noise integrates down to a ten-year retention time. The error rate misses
  the 0.5% stretch at every corner, and neither the entropy devices' area,
  their current nor an enrolment averaged over several reads brings it
  there.
- The model reads its chips with the residual offset of sixteen cancelled
  readouts, each run through one bit slot from an equalised start, with the
  mismatch-free readout's gain. The residual bench also starts each slot
  with ``eq`` high, so neither carries the previous bit's crossed output into
  the slot. The read bench does, and no judged cell is read wrong in it.
- The model's read noise is the straight read path's ``.noise`` estimate.
  The two-half read differences away part of the slow noise and samples the
  fast noise twice, which is not modelled.
- The plan's slot leaves each half less time than the readout's inputs need
  at ss_cold. The first half leaves 0.32 of the OTA output's step unsettled
  at tune code 00, against the plan's 0.15, and bit 0 is latched 0.07 to
  0.37 short of twice its settled difference, against 0.1. Both rows are
  unmet and stand in the pending list as out of reach. The residual offset
  that the first half leaves is measured directly and meets its limit at
  every corner, and no decision is wrong.
- The offset before cancellation is still measured by the ``offset`` bench,
  whose deck has no swap and no offset store.
- The model carries no chip-to-chip spread of the cell current from the
  replica's own mismatch.
- ``vccd`` must equal ``vdda`` (see Pins).
- The ``enrol`` bench reads the first six columns of an enrolment read, and
  four of its six cells are placed by a bench sink. It judges the marks
  against three sigmas of the latch's threshold, which the bench does not
  measure (0.08 nA, from the read bench's seeds 1 to 8).
- The model takes the margin as 0.05 of the tune unit at every corner and
  draws each chip's margin with a spread of 0.09, while the drawn mirror
  gives 0.048 (ss_cold) to 0.054 (ff_hot) without mismatch. The trade figure
  of Enrolment mode shows both enrolment rows holding over that range.
- The sequencer's routed netlist has no LVS, and its power is an estimate
  with a default activity.
- The first decision comes 21 to 22 us after the pin, against a limit of
  25 us, so the sequencer's timing leaves 3 us of margin.
