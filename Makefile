ROOT := $(abspath .)
BUILD := $(ROOT)/build

# the project's own Python environment, made on first use and put ahead of every recipe's PATH
BASE_PYTHON := $(shell command -v python3)
VENV := $(ROOT)/.venv
VENV_READY := $(VENV)/.installed
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv rtl arrays gmid layout layout_plots test signoff check read plots model model_plots crossings draws flow clean

all: rtl

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	test -x $(VENV)/bin/python || $(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(BUILD)/rtl/tp_sequencer_cosim.so

# ngspice's vlnggen names the library after the first .v source
$(BUILD)/rtl/tp_sequencer_cosim.so: benches/tp_sequencer_cosim.v rtl/tp_sequencer.sv
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen -- --sv -Wno-fatal $(ROOT)/benches/tp_sequencer_cosim.v $(ROOT)/rtl/tp_sequencer.sv > vlnggen.log 2>&1 \
		|| { tail -n 40 vlnggen.log; exit 1; }
	test -f $@

# the slice's lumped loads come from the extracted tile and row driver, and the benches simulate
# its wiring over the extracted leaves
arrays: layout
	signoff extract signoff/tattlepair_macro.toml tp_cell tp_rowbias tp_colmux tp_replica
	python3 tools/make_arrays.py

gmid: venv
	python3 tools/gmid.py doc/gmid

# every drawn cell, one GDS a cell, never committed
layout: venv
	python3 tools/draw_layout.py $(BUILD)/gds

# needs the klayout module, which $(PYTHON_EXE) has
layout_plots: layout
	$(PYTHON_EXE) tools/plot_layout.py $(BUILD)/gds doc --width 600

# two mismatch samples, two chips whose cells differ as on silicon, at the deck's tune code 11
# (the tune code is given so that the rows at other codes are not run)
READ_RUNS := $(BUILD)/signoff/tattlepair.sim.read/spec/read/tt_tune0_1.0_tune1_1.0_sample

read: rtl layout
	signoff sim signoff/tattlepair.toml read --corner tt --samples 2 --at tune0=1 --at tune1=1 -j 2
	@for sample in 1 2; do \
		printf 'sample %s, ' $$sample; \
		grep -h "response bits" $(READ_RUNS)_$$sample/post.log; \
	done

# needs matplotlib (tools/requirements-plot.txt) and the runs of make read
plots:
	python3 tools/plot_read.py $(READ_RUNS)_1 $(READ_RUNS)_2 \
		--title "read at tt, two mismatch samples (make read)" --output doc/read_tt.png
	python3 tools/plot_read_wave.py $(READ_RUNS)_1/read_wave.txt \
		--title "read at tt, first mismatch sample (make read)" --output doc/read_wave.png \
		--slot 1 --slot-output doc/read_slot.png

# the error-and-noise model at the three corners, two mismatch samples each, as CI runs it
MODEL_RUNS := $(BUILD)/signoff/tattlepair.sim.model/spec/model

model: layout
	signoff sim signoff/tattlepair.toml model --corner tt,ss_cold,ff_hot --samples 2 -j 6

# needs matplotlib; takes the model runs of make model, or of CI with MODEL_RUNS=build/signoff/tattlepair/spec/model
model_plots:
	python3 tools/plot_model.py $(MODEL_RUNS)/tt_sample_1 $(MODEL_RUNS)/ss_cold_sample_1 $(MODEL_RUNS)/ff_hot_sample_1 \
		--run "$(RUN)" --output doc

# each block's bench once at the crossings of the ranges, outside CI; results in build/crossings
CROSSINGS := ss_cold,ss_1v62_70c,ss_1v98_70c,ff_1v62_70c,ff_1v98_0c,sf_0c,sf_70c,fs_0c,fs_70c,tt_passives_high,tt_passives_low,split_low_analog,split_high_analog

crossings: rtl layout
	signoff sim benches/crossings.toml bias ota ota_block pseudores latch drift cells powerdown \
		--corner $(CROSSINGS) --samples 2 --out $(BUILD)/crossings/blocks -j 6 > $(BUILD)/crossings-blocks.log 2>&1 \
		|| { tail -n 20 $(BUILD)/crossings-blocks.log; exit 1; }
	signoff sim benches/crossings.toml read --corner $(CROSSINGS) --samples 2 --out $(BUILD)/crossings/read -j 6 \
		> $(BUILD)/crossings-read.log 2>&1 || { tail -n 20 $(BUILD)/crossings-read.log; exit 1; }

# threshold draws of four readout amplifiers at seeds 1 to 8, outside CI, from the corner header
# and netlist of a model run at tt
DRAWS_RUN := $(MODEL_RUNS)/tt_sample_1

draws: layout
	signoff sim signoff/tattlepair.toml model --corner tt --samples 2 -j 2
	SPICE_USERINIT_DIR=$(BUILD)/signoff/tattlepair.sim.model/spice python3 tools/threshold_draws.py $(BUILD)/draws \
		--header $(DRAWS_RUN)/header.spice --netlist $(DRAWS_RUN)/cells.spice -j 4

# the sequencer through the stock OpenROAD flow on sky130hd, two cores
flow: venv
	NUM_CORES=2 python3 benches/sequencer_flow.py $(BUILD)/flow

test: venv rtl layout
	python3 -m pytest -q tests

signoff: rtl layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf $(BUILD)
