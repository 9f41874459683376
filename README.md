# tattlepair

tattlepair is a 256-bit weak physical unclonable function (PUF) macro on SKY130, the identity of an optical transceiver's management controller. A rising edge on `wake` powers the analog section, reads the 16 cells of the row named by `challenge[3:0]`, shifts the 16 response bits out on `dout` and powers the analog section down again.

Each cell holds two small nfet_01v8 (W 0.42 um, L 0.45 um) biased in weak inversion near 10 nA from a shared diode replica, and each bit is the sign of the difference of their drain currents. The design carries the gate-tunneling leakage PUF of *QT-PUF: Quantum Tunneling Leakage Based PUF for Implantable IoMT Devices* (Methodology, sections QT-PUF Cell Design and Readout Circuitry) to SKY130, where the 1.8 V oxide is too thick for tunneling to serve as entropy, so threshold mismatch in weak inversion takes its place.

```
             vdda                      vdda
              |                          |
   +----------+-----------+     +--------+---------+
   |  tp_reference        |     |  tp_pseudores    |  triode pfet_01v8_lvt pair,
   |  beta multiplier,    |     |  tune 2..5 x I   |  eq switch, 200 fF MIM
   |  start-up, mirrors   |     +--+------------+--+
   +--+------+--------+---+        | ina        | inb
      |icell |itune   |iota        |            |
      v      +--------|------------+            |
   +--------------+   |     +------+------------+------+     +-------------+
   | tp_array     |   +---->| tp_ota                   |---->| tp_latch    |--> q
   | 16 x 16 cells|         | fully differential, CMFB | out | StrongARM   |
   | replica, row |--outa-->| inp = inb, inn = ina     |     | + NAND SR   |
   | bias, colmux |--outb-->|                          |     +-------------+
   +--------------+         +--------------------------+           ^
      ^ row_sel, col_sel_n, en, eq, latch_clk (kit buffers)        |
      |                                                            |
   +--+------------------------------------------------------------+--+
   | tp_sequencer (SystemVerilog): wake sync, row and column select,  |
   | latch clock, shift register, dout, dout_valid, busy              |
   +------------------------------------------------------------------+
```

## Results

Schematic figures from transistor-level runs of the kit's models (typical corner tt 1.8 V 27 C, ss_cold ss 1.62 V 0 C with high resistors and capacitors, ff_hot ff 1.98 V 70 C with low ones). Each figure names its run.

RESULTS_TABLE

The model (FHD, error rate, entropy), the sequencer's own bench, reset test and flow, and the layout are not built yet. They stand in `signoff/pending` with every other open item.

## Use

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with Verilator for the sequencer's co-simulation model, Python 3 and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up:

```
make read      # builds the sequencer model, runs one read at tt and prints the 16 bits and the figures
.ci/run        # installs the Python environment, builds from source and runs the tests: make check
```

`make check` runs the project's tests (`pytest`) and then `signoff run` on each configuration in `signoff/`. Other targets are `make arrays` (regenerates both array netlists from their leaves), `make gmid` (regenerates the gm/ID sizing tables in `doc/gmid/`) and `make rtl`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, hand-written, and `tattlepair_analog.spice`, the analog top's wiring |
| `rtl/` | `tp_sequencer.sv` |
| `benches/` | ngspice decks, the read bench's post-processing and the sequencer's co-simulation wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | generators of the array netlists and the gm/ID tables |
| `doc/` | datasheet, design review, design notes and gm/ID tables |
| `tests/` | tests of the project's own measurement code, with their inputs in `tests/cases/` |
