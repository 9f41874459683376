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

Run times
---------

One read transient (16 operating points, then 346 us from reset to the last
shifted bit) took about 100 s of CPU at ss_cold and 75 s at tt on the
schematic (``signoff sim signoff/tattlepair.toml read --corner ss_cold
--samples 2``), against a budget of 4 minutes.
