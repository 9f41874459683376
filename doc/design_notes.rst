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
   millivolts on the latch, so the read bench uses that spacing. One read
   at tt on the extracted core still takes about 3.6 min of CPU on an idle
   machine and 8 to 9 min with every core busy.

Pseudo-resistor bench under mismatch
   The first pseudo-resistor bench took the resistance from two copies of
   the pair, one loaded with 10 nA and one with 11 nA, so under mismatch
   the copies' own offset entered it (3.8 to 6.9 MOhm over two samples at
   ss_cold at the crossings). It now steps the load of one copy between two
   operating points (5.74 to 5.95 MOhm on the same samples).

Crossing runs
-------------

Each block's shortest bench was run outside CI at some of the crossings of
the specification's ranges, with ``signoff sim ... --corner C --at ...`` or a
copy of the run deck with other resistor and capacitor includes. No block
failed where it was run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Result
   * - ``bias``
     - ff, 1.62 V, 70 C
     - startup 1.03 us, cell 11.86 nA
   * - ``bias``
     - ss, 1.98 V, 70 C
     - startup 1.23 us, cell 9.71 nA
   * - ``bias``
     - tt, high passives, 0 C, 1.62 V
     - startup 1.34 us, cell 7.46 nA
   * - ``bias``
     - tt, low passives, 70 C, 1.98 V
     - startup 0.97 us, cell 12.65 nA
   * - ``ota``
     - ff, 1.62 V, 70 C
     - 40.2 dB, 72.3 deg
   * - ``ota``
     - ss, 1.98 V, 70 C
     - 41.7 dB, 77.7 deg
   * - ``ota``
     - tt, high passives
     - 40.7 dB, 77.4 deg
   * - ``ota``
     - tt, low passives
     - 40.4 dB, 74.9 deg
   * - array slice (operating point)
     - ff, 1.62 V, 70 C
     - cell 11.9 nA
   * - array slice (operating point)
     - ss, 1.98 V, 70 C
     - cell 9.7 nA

Not run at the crossings: ``offset``, ``cells``, ``powerdown``, ``read``, and
the pseudo-resistors at tune code 00 at ss_cold, which is expected to miss
the settling budget. These stand in ``signoff/pending``.

Run times
---------

One read transient (16 operating points, then 346 us from reset to the last
shifted bit) took about 100 s of CPU at ss_cold and 75 s at tt on the
schematic (``signoff sim signoff/tattlepair.toml read --corner ss_cold
--samples 2``), against a budget of 4 minutes. The whole of ``.ci/run`` on a
clean clone took 3 min 12 s on 8 cores (21 min of CPU) at commit 6ddc46a and
3 min 36 s (24 min of CPU) at commit 285eea2, with the planted fault, against
a budget of 25 minutes.
