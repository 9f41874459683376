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

Input settling at the highest resistance (open)
   Each input carries about 650 fF, a third of it the MIM. The time constant
   is 3.1 us at tune code 11, 6.6 us at code 00 at tt and 8.1 us at code 00 at
   ss_cold, so code 00 cannot settle to 10% of three offset sigmas within the
   12 us budget at ss_cold. The read bench runs at code 11. The crossing run
   at ss_cold with code 00 stands in ``signoff/pending``.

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
