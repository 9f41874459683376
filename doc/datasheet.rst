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
pseudo-resistors, and ``latch_clk`` fires in the last cycle. The StrongARM
latch resolves the amplified difference and the bit is taken from ``q`` as
``latch_clk`` falls. After the sixteenth column ``en`` and every select fall,
and the 16 bits leave on ``dout``, column 0 first, while ``dout_valid`` is
high.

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
   * - ``dout``
     - output
     - response bits, column 0 first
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
   * - OTA
     - ``spice/tp_ota.spice``
     - single-stage fully differential, NMOS input pair, PMOS loads,
       continuous-time common-mode feedback from a differential-difference
       pair
   * - latch
     - ``spice/tp_latch.spice``
     - StrongARM with NMOS input pair and a NAND SR latch
   * - reference
     - ``spice/tp_reference.spice``
     - beta multiplier (K = 8, res_high_po) with start-up, mirrors for 80 nA
       (array), 10 nA (tune) and 500 nA (OTA)
   * - sequencer
     - ``rtl/tp_sequencer.sv``
     - synthesisable SystemVerilog, built from sky130_fd_sc_hd

Characteristics
---------------

Figures from the CI run of commit d05ae10 (``.ci/run`` on a clean clone).
The pseudo-resistors, the OTA and the latch are simulated from their
extracted layout (capacitance only), and the reference, the array and the kit
buffers from their schematics with estimated wire loads. The read is run at
tune code 11 unless a condition names another code. The pseudo-resistance
comes from the pseudo-resistor bench on the drawn pair alone at code 00, in
the same run.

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
   * - supply power during a read
     - tt, 4 samples
     - 5.27 uW
     -
     - 6.28 uW
     - at most 25 uW
   * - powered-down supply current
     - 70 C, every corner
     - 0.67 nA
     - 2.00 nA
     - 10.63 nA
     - at most 100 nA
   * - entropy-device current
     - every corner, no mismatch
     - 7.69 nA
     - 9.45 nA
     - 12.26 nA
     - 5 to 20 nA
   * - reference start-up
     - every corner, supply ramp and ``en`` edges
     - 0.98 us
     - 1.15 us
     - 1.33 us
     - at most 5 us
   * - cell current difference, rms
     - tt, 8 samples of 32 cells
     -
     - 5.53 nA
     -
     -
   * - readout offset sigma, as a current
     - tt, 24 samples
     -
     - 0.469 nA
     -
     - at most 0.2 of the cell figure
   * - readout offset drift, 27 C to 70 C
     - ff_hot, sigma of 12 samples
     -
     -
     - 0.025 nA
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
   * - bit 0 settling at its latch clock
     - ss_cold, every tune code
     - 0.010
     -
     - 0.035
     - at most 0.1
   * - judged cells read wrong
     - every corner and tune code, 2 to 4 samples
     -
     - 0
     -
     - 0

A cell is judged when its current difference exceeds three times 0.52 nA,
the readout offset sigma that the read is held to (1.11 times the measured
0.469 nA at code 11, the code with the lowest resistance and so the largest
offset current). Between 9 and 11 of the 16 cells of a read were judged, and
every one of them was read with the sign of its current difference.

.. figure:: read_tt.png

   Branch-current difference of each cell and the bit read, for two mismatch
   samples at tt and tune code 11, with the readout core extracted (the
   reads of ``make read`` at commit 7d8608d, drawn by ``make plots``, which
   runs ``tools/plot_read.py``). The grey band holds the cells within three
   readout-offset sigmas (3 x 0.52 nA), which the read is not held to.

Readout core layout
-------------------

The pseudo-resistor pair, the OTA and the latch are drawn by
``tools/draw_readout.py`` (``make layout``) as three top cells on the kit's
layers and checked by the analog configuration ``signoff/tattlepair_readout.toml``
with Magic's full rules, the kit's KLayout deck, LVS in netgen and a
capacitance-only extraction. Every bench of the models configuration
simulates the extracted cells. The reference, the array and the kit buffers
are simulated from their schematics. The areas below come from the CI run of
commit d05ae10, in which all three cells passed DRC and LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Matching
     - Area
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
   * - readout core
     -
     - 6820.1 um2

.. figure:: layout_tp_pseudores.png

   ``tp_pseudores`` (``make layout_plots`` on the drawing of commit 034d6d2, which runs
   ``tools/plot_layout.py``; later commits draw the same geometry).

.. figure:: layout_tp_ota.png

   ``tp_ota``.

.. figure:: layout_tp_latch.png

   ``tp_latch``.

Temperature drift
-----------------

Each cell's two currents follow exp((Vgs - Vth)/(n UT)), so the ratio of the
branch currents, which holds the bit, goes as exp(dVth/(n UT)). The thermal
voltage grows by 26% from 0 C to 70 C, so the logarithmic spread of the cells
shrinks by about a fifth at the hot end, and threshold mismatch that has a
temperature coefficient of its own can change the sign of a cell that sits
close to zero. This is what weak-inversion mismatch costs against a tunneling
source. The cell current itself is held near 10 nA at every corner by the
replica, whose current comes from the reference (7.7 to 12.3 nA over the
corners). The readout adds little drift of its own: its input-referred
offset moves by 0.025 nA (sigma over 12 samples at ff) between 27 C and
70 C, under half a percent of the cell sigma. The error rate across 0 C,
70 C, 1.62 V and 1.98 V is a figure of the model, which is not built yet.
