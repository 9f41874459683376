# tattlepair

tattlepair is a 256-bit weak physical unclonable function (PUF) macro on SKY130, the identity of an optical transceiver's management controller. A rising edge on `wake` powers the analog section, reads the 16 cells of the row named by `challenge[3:0]`, shifts the 16 response bits out on `dout` and powers the analog section down again.

With `enrol` high at the `wake` edge the macro makes an enrolment read instead. It reads each cell three times, plainly and with a margin current of 0.05 of the tune unit (about 0.5 nA) sunk from one column line and then the other, and shifts out the 16 response bits followed by 16 mask bits. A mask bit is 1 when the two margin reads agree, that is when the cell's input exceeds the margin. A host enrols each row once, stores the response and the mask, and afterwards uses only the bits whose mask bit is 1. An enrolment read takes 960 cycles before power-down against 320, and a read with `enrol` low is unchanged, bit for bit and cycle for cycle. The datasheet's Timing and Enrolment mode sections give the schedule and the figures.

Each cell holds two small nfet_01v8 (W 0.42 um, L 0.45 um) biased in weak inversion near 10 nA from a shared diode replica, and each bit is the sign of the difference of their drain currents. The design carries the gate-tunneling leakage PUF of *QT-PUF: Quantum Tunneling Leakage Based PUF for Implantable IoMT Devices* (Methodology, sections QT-PUF Cell Design and Readout Circuitry) to SKY130, where the 1.8 V oxide is too thick for tunneling to serve as entropy, so threshold mismatch in weak inversion takes its place.

```
             vdda                      vdda
              |                          |
   +----------+-----------+     +--------+---------+
   |  tp_reference        |     |  tp_pseudores    |  triode pfet_01v8_lvt pair,
   |  beta multiplier,    |     |  tune 4..7 x I   |  eq switch, 200 fF MIM
   |  start-up, mirrors   |     +--+------------+--+
   +--+------+--------+---+        | ina        | inb
      |icell |itune   |iota     +--+------------+--+
      v      |        |         | tp_swap          |  straight, then crossed
   +--------------+   |         +--+------------+--+
   | tp_array     |---|-- cola --+            |
   | 16 x 16 cells|---|-- colb ---------------+
   | replica, row |   |     +--------------------------+   +---------+   +-----------+
   | bias, colmux |   +---->| tp_ota, inp = inb,       |-->| tp_oos  |-->| tp_latch  |--> q
   +--------------+         | inn = ina, CMFB          |   | storage |   | StrongARM |
          ^                 +--------------------------+   +---------+   +-----------+
   tp_margin: tune unit / 20 sunk from cola or colb
      ^ row_sel, col_sel_n, en, eq, swap, oos, latch_clk, enrol, margin_a/b
      |
   +--+---------------------------------------------------------------+
   | tp_sequencer (SystemVerilog): wake sync, row and column select,  |
   | two-half slots, latch clock, margin reads, shift register, dout  |
   +------------------------------------------------------------------+
```

Every bit slot cancels the readout's offset in two halves. While `oos` is high the swap is straight and the offset store holds the latch side of its capacitors at its own common-mode level, so the capacitors take the OTA's output for the cell's difference plus the offset. `oos` then falls, the swap crosses, and the latch sees minus twice the difference with the offset gone. The offset before cancellation stays the specification's figure, measured by the `offset` bench, and the residual of the whole two-half read is measured by the `residual` bench.

## Results

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 70 C, low resistors and capacitors). All figures below come from the CI run of commit 742bd0e (`.ci/run` on a clean clone with an empty HOME, 38 min 42 s on 8 cores, 219 min of CPU by `/usr/bin/time`), which ended SIGNOFF OPEN on the models configuration and SIGNOFF PASS on the other three; the run of commit 9492255, with every corner set on the rows that had run at tt by default, gave the same verdicts and figures in 32 min 55 s with 180 min of CPU. The models configuration is open, not signed off: its rows `first_half_unsettled` and the three `bit0_settling` rows are unmet and stand in `signoff/pending` as out of reach, each with three recorded attempts in `signoff/attempts/`. Both runs miss the 30-minute aim for `.ci/run`, which stands in `signoff/pending` too. `signoff/pending` further holds the error-rate stretch row, out of reach after four recorded attempts, which gates nothing. Every analog leaf is simulated from its extracted layout in every bench, and so are the kit's buffers, from the kit's own layout; the benches on the full array simulate the drawn array extracted as a whole. What is not drawn is the top-level assembly, so the route from the array to the readout keeps an estimated 15 fF on each input. Mismatch rows use the seeds that `signoff` fixes for each sample. The read is run at tune code 11 unless a row names another.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| wake pin to the first decision | at most 25 us | 21.302 us | 21.302 us | 21.302 us | met |
| judged cells read with the wrong sign, tt (4 samples) | 0 | 0 | | | met |
| judged cells read with the wrong sign, every corner (2 samples) | 0 | 0 | 0 | 0 | met |
| cells judged in a 16-cell read (beyond 3 x 0.58 nA) | at least 4 | 10 to 13 | 8 to 13 | 10 to 13 | met |
| judged cells read with the wrong sign, judged against 3 x 0.021 nA of residual (2 samples) | 0 | 0 | 0 | 0 | met |
| cells judged against the residual | at least 4 | 16 | 16 | 16 | met |
| judged cells read with the wrong sign, tune codes 00, 01, 10 (2 samples a code) | 0 | | 0 | 0 | met |
| cells judged, tune codes 00, 01, 10 | at least 4 | | 8 to 13 | 10 to 13 | met |
| nominal saturation current over the largest branch, every tune code | at least 1.25 | | 1.99 to 3.62 | 2.24 to 4.05 | met |
| bit 0's latched difference against twice the settled one, every tune code | at most 0.1 | | 0.075 to 0.367 | | unmet, out of reach |
| supply power during a read (4 samples), analog section and control buffers on `vdda` and `vccd`, without the sequencer's logic (datasheet, Sequencer) | at most 25 uW | 6.10 to 6.62 uW | | | met |
| powered-down `vdda` current at 70 C of the reference, array, pseudo-resistors, OTA and latch (the swap, offset store, margin mirror, control buffers on `vccd` and sequencer not included) | at most 100 nA | 1.98 nA | 0.66 nA | 10.38 nA | met |
| readout offset sigma as a current, before cancellation (24 samples) | | 0.523 nA | | | measured |
| residual offset sigma of the two-half read (24 samples at tt, 8 at each extreme) | | 0.0152 nA | 0.0143 nA | 0.0187 nA | measured |
| residual offset sigma over the cell sigma | at most 0.015 | 0.0025 | 0.0024 | 0.0031 | met |
| residual offset of each of four samples | -0.27 to 0.27 nA | -0.032 to -0.013 nA | -0.040 to -0.017 nA | -0.030 to -0.011 nA | met |
| share of the OTA output's step unsettled when `oos` falls, tune code 00 | at most 0.15 | | 0.316 | | unmet, out of reach |
| readout offset drift from 27 C to 70 C, sigma of 12 samples | at most 0.055 nA | | | 0.0131 nA | met |
| cell current difference, rms of 32 cells (8 samples) | | 6.02 nA | | | measured |
| readout offset over cell sigma | at most 0.2 | 0.087 | | | met |
| entropy-device current, no mismatch | 5 to 20 nA | 9.45 nA | 7.69 nA | 12.26 nA | met |
| reference start-up (supply ramp and both `en` edges) | at most 5 us | 1.42 us | 1.63 us | 1.21 us | met |
| OTA differential gain at 1 kHz, latch load | at least 30 dB | 40.2 dB | 39.9 dB | 40.6 dB | met |
| common-mode loop phase margin | at least 60 deg | 76.0 deg | 80.1 deg | 71.5 deg | met |
| mean inter-chip FHD, 1000 model chips (2 samples) | 0.48 to 0.52 | 0.49996 to 0.50002 | 0.49999 to 0.50002 | 0.49997 to 0.50003 | met (model) |
| worst bit error rate over 0 C, 70 C, 1.62 V, 1.98 V and their combinations | at most 2% | 0.71 to 0.77% | 0.76 to 0.77% | 0.72 to 0.78% | met (model) |
| worst bit error rate, stretch | at most 0.5% | 0.71 to 0.77% | 0.76 to 0.77% | 0.72 to 0.78% | out of reach (model, stretch) |
| Shannon entropy per bit, mean over 11,200 chips of each chip's own (+/- 0.00004), stretch | at least 0.9999 | 0.99995 to 0.99996 | 1.00002 to 1.00003 | 0.99994 to 1.00000 | met (model, stretch) |
| spread of the chips' share of ones over that of independent bits (+/- 0.007) | at most 1.10 | 1.006 to 1.007 | 0.991 to 0.993 | 1.000 to 1.009 | met (model) |
| randomness tests of NIST SP 800-22, worst pass proportion of 700 sequences (printed) | 0.9787 | 0.9843 | 0.9829 | 0.9814 | met (model, stretch) |
| model amplifier input against 16 transistor cells, over the larger of 15% and 2 mV | at most 1 | 0.043 to 0.049 | 0.057 to 0.066 | 0.051 to 0.052 | met (model against transistors) |
| the same at 0 C and 1.98 V, which the model extrapolates | at most 1 | 0.043 to 0.045 | 0.045 to 0.047 | 0.039 to 0.047 | met (model against transistors) |
| sequencer testbench around the model, failed checks (of 570) | 0 | 0 | | | met |
| sequencer outputs unknown after reset, Icarus | 0 | 0 | | | met |
| sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 | 99.489 ns and 0.097 ns | | | met |
| sequencer router violations | 0 | 0 | | | met |

The read bench judges a cell against three times an assumed readout-offset sigma of 0.58 nA, 1.1 times the offset bench's 0.523 nA (24 samples at tt), the specification's rows before cancellation, and again against three times 0.021 nA, 1.1 times the largest residual sigma of the `residual` bench. That bench drives a cell's 10 nA plus and minus half a step through 3 GOhm and the drawn column line into the swap, and bisects the step on the latch's decision over the whole two-half slot. The residual rows are the project's own.

The enrolment mode's rows are the project's own, in `signoff/tattlepair.toml`, from the same run. The `enrol` bench reads the first six columns of an enrolment read on transistors, with the sequencer co-simulated, and a bench sink places four of its six cells about the margin, because random cells rarely fall inside it. A cell beyond the design's margin (0.05 of the tune unit, read from the reference's operating point) by three sigmas of the latch threshold (3 x 0.08 nA) must be kept with the sign of its input as the amplifier sees it, and a cell inside it by as much must be masked. The model's rows enrol each of 1000 chips at 27 C and 1.8 V, with each chip's margin drawn with the mirror's spread, and read the kept bits at the eight conditions.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| wrong marks in an enrolment read of six columns (2 samples) | 0 | 0 | 0 | 0 | met |
| cells judged stable and unstable | at least 3 and 2 | 4 and 2 | 4 and 2 | 4 and 2 | met |
| margin seen by the amplifier over the tune unit (2 samples) | 0.04 to 0.06 | 0.0484 to 0.0492 | 0.0454 to 0.0461 | 0.0515 to 0.0525 | met |
| share of cells kept, 1000 model chips (+/- 0.0006) | at least 0.90 | 0.915 | 0.913 to 0.914 | 0.917 to 0.918 | met (model) |
| worst error rate of the kept bits over the eight conditions | at most 0.01% | 0.00013 to 0.00056% | 0.00015 to 0.00026% | 0.00009 to 0.00019% | met (model) |
| energy of a plain read, wake pin to the last shifted bit (4 samples) | | 1.94 to 2.11 nJ | | | measured |
| energy of an enrolment read, from its first six columns | | 6.34 to 6.36 nJ | | | measured |

Both energies leave out the sequencer's own logic, which the flow estimates at 11.8 uW at tt with a default activity, and the enrolment read's 32 shift cycles. The planted fault that wires both margin switches to one select makes the enrolment bench mark two inside cells as kept in one sample and one in the other, and the margin leaf's own fault (its first stack unit's source left open) fails its LVS.

The drawn readout core, swap, offset store and margin mirror, from the same run (`signoff/tattlepair_readout.toml`, SIGNOFF PASS): zero DRC errors in Magic's full rules and the kit's KLayout manufacturing deck, LVS matched for all six cells, and one row or more on each block alone, on its extraction.

| Cell or row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `tp_pseudores`: saturation at tune code 00 over the 10 nA unit | at least 3.7 | 4.16 | 4.00 | 4.30 |
| `tp_pseudores`: worst departure of a code's saturation from its unit count | at most 0.1 | 0.040 | 0.017 | 0.075 |
| `tp_ota`: differential gain at 1 kHz, alone with the latch as load | at least 30 dB | 40.8 dB | 42.0 dB | 37.6 dB |
| `tp_ota`: common-mode loop phase margin, alone | at least 60 deg | 75.5 deg | 78.4 deg | 74.9 deg |
| `tp_latch`: wrong decisions of a 1 mV input, five decisions | 0 | 0 | 0 | 0 |
| `tp_swap`: on resistance of a conducting pass device, straight or crossed | at most 100 kohm | 27.3 kohm | 43.3 kohm | 20.2 kohm |
| `tp_swap`: leakage of the off pair between the column lines | at most 10 pA | | | 0.14 pA |
| `tp_oos`: storage capacitance over the latch side's other load | at least 10 | 13.2 | 14.7 | 11.5 |
| `tp_oos`: common-mode level with `oos` high | 0.6 to 1.1 V | 0.822 V | 0.738 V | 0.906 V |
| `tp_oos`: droop of a held 100 mV over 8 us | at most 1 mV | | | 0.00002 mV |
| `tp_margin`: margin current over the tune unit, no mismatch | 0.045 to 0.055 | 0.0507 | 0.0477 | 0.0538 |
| `tp_margin`: sigma of that ratio, 8 samples (stretch) | at most 0.005 | 0.0044 | | |
| `tp_margin`: current drawn from an input by an off switch | at most 20 pA | | | 2.8 pA |
| `tp_margin`: input difference 19 us after a margin edge off its settled step, tune code 00 | at most 0.1 | | 0.003 | |

The array's leaves and the reference, from the same run (`signoff/tattlepair_macro.toml`, SIGNOFF PASS), each drawn, DRC-clean in both decks, LVS-matched and simulated alone from its extraction:

| Cell or row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `tp_cell`: sigma of IA - IB of one cell at the replica's bias, 8 samples | 3 to 9 nA | 3.81 nA | | |
| `tp_cell`: load that one unselected tile adds to `bla` at 1 MHz | at most 2 fF | 1.36 fF | 1.42 fF | 1.30 fF |
| `tp_replica`: bias line level at 80 nA | 0.2 to 0.7 V | 0.472 V | 0.541 V | 0.388 V |
| `tp_replica`: bias and cascode lines with `en` low and 80 nA flowing | at most 5 mV | 0.44 mV | 0.51 mV | 0.41 mV |
| `tp_rowbias`: on resistance from the bias lines to `rb` and `rs` | at most 100 kohm | 35.6 kohm | 40.2 kohm | 12.0 kohm |
| `tp_rowbias`: leakage into the held lines, deselected | at most 10 pA | | | 1.99 pA |
| `tp_colmux`: on resistance from `bla` to `outa` | at most 100 kohm | 27.3 kohm | 43.3 kohm | 20.2 kohm |
| `tp_colmux`: leakage of an off switch holding the supply | at most 10 pA | | | 0.065 pA |
| `tp_reference`: `en` to `icell` within 2% | at most 4 us | 1.74 us | 2.02 us | 1.47 us |
| `tp_reference`: supply ramp with `en` high to `icell` within 2% | at most 4 us | 0.90 us | 1.10 us | 0.70 us |
| `tp_reference`: settled current into the array replica | 56 to 112 nA | 75.5 nA | 61.5 nA | 97.9 nA |

The abutted array, from the same run (`signoff/tattlepair_array.toml`, SIGNOFF PASS): the 16 x 16 tiles with the row drivers, the multiplexers and the replica as one drawn cell, DRC-clean, and LVS-matched against `spice/tp_array.spice` (1252 devices and 38 ports). Powered down at ff_hot with every row and column deselected it draws 0.26 nA, against a limit of 5 nA that keeps it to a twentieth of the macro's power-down limit. One column line, multiplexer included, loads 23 to 25 fF at 1 MHz (printed, not a row).

Neither of the sign-off's DRC decks runs the kit's licon.15, 0.1 um of npc round every poly contact. `make test` runs it with KLayout, in the words of the kit's full deck, on each of the twelve drawn cells, and none gives a marker (`make test` at commit df1708c).

| Block | Area |
|---|---|
| `tp_array` (256 tiles of 3.6 x 4.0 um, 16 row drivers, 16 multiplexers, replica) | 5108.2 um2 (68.8 x 74.2 um) |
| `tp_reference` | 2058.3 um2 (101.1 x 20.4 um) |
| `tp_pseudores` | 2047.6 um2 (85.4 x 24.0 um) |
| `tp_ota` | 4584.0 um2 (59.7 x 76.8 um) |
| `tp_latch` | 188.6 um2 (20.9 x 9.0 um) |
| `tp_margin` | 1023.0 um2 (88.0 x 11.6 um) |
| `tp_swap` | 34.1 um2 |
| `tp_oos` | 217.1 um2 (14.8 x 14.7 um) |
| analog macro, the sum of the blocks above | 15,260.8 um2, against an aim of 30,000 um2 |
| `tp_sequencer`, routed die | 12,735.1 um2 (112.85 x 112.85 um) |
| whole macro, analog blocks and sequencer die | 27,995.9 um2 |

The sum leaves out the top-level assembly, which is not drawn: the blocks' placement, the routes between them and the 30 kit buffers on the control lines (about 300 um2 of sky130_fd_sc_hd__buf_2). The buffers are simulated from the kit's own layout under `$PDK_ROOT`, which the project does not copy.

All nine planted faults were caught by the same run: the OTA loads sized and drawn at L 0.5 dropped `ota_gain` to 18.4 to 25.3 dB, the pseudo-resistor segment joined to the wrong string failed LVS on `tp_pseudores`, the B entropy device left at L 0.5 in the schematic and in the drawn tile dropped the model's FHD at tt to 0.4753 and 0.4757 (row `fhd_typical`, which the fault reruns alone to keep its runs short), the reversed shift-out failed 76 of the sequencer testbench's checks, both margin switches on one select gave one wrong mark in each typical enrolment sample, the margin leaf's first stack unit with its source open failed LVS on `tp_margin`, the row driver's lvt pfet drawn without its lvtn layer failed LVS on `tp_rowbias`, one column of the array's tiles placed upside down, which cuts `rb`, `rs` and `vss` at that column, failed the array's LVS, and the offset store's reset switches with their controls crossed, so that nothing is stored, left no cell difference to reach the latch, and the residual bound row gave no value in four of four samples at tt.

The model's error rate is set by read noise, mostly the entropy devices' flicker noise integrated down to a ten-year retention time, which is an estimate from `.noise`. Read without noise the same chips flip 0.05 to 0.08% of their bits at worst. The 0.5% stretch is out of reach for this cell: four recorded attempts (design notes, Stretch error rate) left it at 0.69% at best, because flicker noise and threshold mismatch scale alike with the entropy devices' area and bias. The sequencer, routed on sky130_fd_sc_hd, has 538 cells in a 112.85 x 112.85 um die with the enrolment mode and the two-half read's controls, and the flow estimates its power at 11.8 uW at tt with a default activity. The datasheet, `doc/datasheet.rst`, gives every figure with its conditions.

## Use

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with Verilator for the sequencer's co-simulation model, Icarus Verilog for the sequencer's testbench and reset test, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer's flow, Magic, netgen and KLayout for the layout checks, Python 3 with the packages of `requirements.txt` (gdstk, numpy, cocotb, pytest), and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up:

```
make read      # makes the Python environment, builds the sequencer model and the layout, runs two reads at tt and prints their 16 bits
.ci/run        # installs what the build needs, builds from source and runs the tests: make check
```

The Makefile makes the project's virtual environment, `.venv`, from `requirements.txt` on first use and puts it ahead of `PATH` in every recipe, so `make read` works first on a fresh clone.

`make check` runs the project's tests (`pytest`, which draws the layout first and checks every drawn cell against licon.15) and then `signoff run` on each configuration in `signoff/`: `tattlepair.toml` (kind models, the whole macro with every analog leaf extracted, the error-and-noise model and the sequencer's own benches), `tattlepair_array.toml` (kind analog, the abutted 16 x 16 array as one drawn cell, with its DRC, its LVS against `spice/tp_array.spice` and its powered-down current), `tattlepair_macro.toml` (kind analog, the tile, the replica, the row driver, the column multiplexer and the reference, each drawn, checked and with rows on its own extraction) and `tattlepair_readout.toml` (kind analog, the drawn readout core, swap and offset store included, likewise). Other targets are `make model` (the error-and-noise model at the three corners, as CI runs it), `make model_plots` and `make plots` (the datasheet's plots, with matplotlib from `tools/requirements-plot.txt`), `make flow` (the sequencer through the stock OpenROAD flow on two cores, into `build/flow/`), `make layout` (draws every analog leaf and the abutted array into `build/gds/`, with the project's virtual environment on `PATH`), `make layout_plots` (the layout pictures in `doc/`), `make crossings` (each block's bench at the crossings of the supply, temperature, process and passive ranges, outside CI), `make arrays` (regenerates the array and replica netlists from their leaves, derives the slice's lumped loads from the extracted tile and row driver, and writes the slice over the leaves' extractions into `build/netlists/`), `make gmid` (regenerates the gm/ID sizing tables in `doc/gmid/`), `make draws` (prints the readout amplifier's threshold draws at eight seeds, to show that they are independent) and `make rtl`.

The model is a Python package, `model/`, run as `python3 -m model` by `signoff` at each corner. It simulates its blocks through the corner's header and netlist, each deck with its own seed: the 256 cells, sixteen cancelled readouts in four decks (each run through one bit slot, swap and offset store included), sixteen latches in two, eight readouts before cancellation in two decks for comparison, the read path's noise and one read's 16 cells, and mismatch-free copies of the cells, one cancelled readout, one readout and one latch, which give the systematic part. It draws 11,200 chips from a seed derived from the sample's and the corner's, about that systematic part with the sampled spread, each read with its readout's residual offset, and prints `fhd` (first 1000 chips), `ber_pct`, the per-chip `entropy` beside `entropy_pooled`, `vin_error_ratio` at the corner and at 0 C and 1.98 V, the spread of the chips' share of ones over that of independent bits, bit-aliasing, and the pass proportions of the eight randomness tests of NIST SP 800-22 rev 1a on 700 sequences of 4096 bits beside fair bits, each with its standard error where it is a mean over chips. It then enrols the chips as the enrolment read does, with the margin taken as 0.05 of the mismatch-free reference's tune unit and drawn for each chip with the mirror's spread, and prints `kept_share` and `kept_ber_pct` with their standard errors, and both at margins of 0.03 to 0.07 of the tune unit. Its noise is an estimate from `.noise`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, hand-written (the arrays and the replica generated from their leaves), and `tattlepair_analog.spice`, the analog top's wiring |
| `rtl/` | `tp_sequencer.sv` |
| `benches/` | ngspice decks, the read bench's post-processing, the sequencer's co-simulation wrapper, testbench, reset test and flow script, and the configuration of the crossing runs |
| `model/` | the error-and-noise model: its block decks, the fit of the cell and readout statistics, the model chips, the enrolment reads and the FHD, error-rate and entropy code |
| `signoff/` | the four sign-off configurations, the locked limits and the pending list |
| `tools/` | generators of the array netlists, the gm/ID tables, the plots and the sequencer's recorded test read, the drawing of every analog leaf and of the array (`tools/draw_layout.py` with `tools/layout/`) and the sequencer's flow set-up (`tools/flow/`) |
| `doc/` | datasheet, design review, design notes and gm/ID tables |
| `tests/` | tests of the project's own measurement code and of the kit rule that the sign-off's DRC decks leave out (licon.15), with their inputs in `tests/cases/` |
