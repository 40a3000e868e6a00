PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

BUILD := build
RTL := rtl/duitune_ctrl.sv rtl/duitune_therm.sv

IVERILOG := iverilog -g2012

.PHONY: all rtl synth flow test-rtl test logic loop layout layout-png results crossings crossing-trim loop-mismatch loop-range model-search vdum unit wake-codes clean
.PHONY: curves curves-datasheet curves-power curves-logic-power curves-tuning curves-loop curves-wake plots

all: rtl synth

# packages from PyPI
# They go into a virtual environment under build/, because a distribution's own python3
# refuses pip installs into the system.
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check
PYTEST := pytest==9.2.0
COCOTB := cocotb==2.1.0
MATPLOTLIB := matplotlib==3.11.2

# a half-made environment is removed first, so that a failed try is not taken as done
$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	touch $@

# logic for d_cosim
rtl: $(BUILD)/rtl/duitune_cosim.vvp

# The kit's cell models draw a "sorry: ifnone" line for each conditional
# timing path, which Icarus does not model, so those lines are dropped.
# d_cosim drives the first root module it finds, so the wrapper is named as
# the only root and the unused kit cells are left out.
$(BUILD)/rtl/duitune_cosim.vvp: benches/duitune_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s duitune_cosim -o $@ $^ $(CELL_MODELS) 2> $@.log || { cat $@.log; exit 1; }
	@grep -v 'sorry: ifnone' $@.log || true

$(BUILD)/rtl/test_ctrl.vvp: tests/rtl/test_ctrl.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s test_ctrl -o $@ $^ $(CELL_MODELS) 2> $@.log || { cat $@.log; exit 1; }
	@grep -v 'sorry: ifnone' $@.log || true

test-rtl: $(BUILD)/rtl/test_ctrl.vvp
	vvp -n $<

# cocotb bench around the model, and the reset test
LOGIC_PARAMS := tests/cases/model_tt.json

$(BUILD)/logic/%.vvp: tb/%.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s $* -o $@ $^ $(CELL_MODELS) 2> $@.log || { cat $@.log; exit 1; }
	@grep -v 'sorry: ifnone' $@.log || true

logic: $(BUILD)/logic/logic_top.vvp $(BUILD)/logic/reset_test.vvp $(VENV)/ready
	$(PIP) $(COCOTB)
	$(PYTHON) tb/run_logic.py $(LOGIC_PARAMS)

# synthesis on the kit's cells
synth: $(BUILD)/synth/duitune_ctrl.spice

# Yosys cannot parse the kit's specify blocks or unnamed primitive instances,
# so only the port declarations of the cell models are kept.
$(BUILD)/synth/sg13g2_stdcell_ports.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p $(@D)
	grep -E '^\s*(module|input|output|inout|endmodule)' $< > $@

$(BUILD)/synth/duitune_ctrl.raw.spice: flow/synth.tcl $(RTL) $(BUILD)/synth/sg13g2_stdcell_ports.v
	LIBERTY=$(LIBERTY) CELL_PORTS=$(BUILD)/synth/sg13g2_stdcell_ports.v SYNTH_DIR=$(@D) \
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -c flow/synth.tcl

# write_spice leaves out the supplies, which the kit's subcircuits take last
$(BUILD)/synth/duitune_ctrl.spice: $(BUILD)/synth/duitune_ctrl.raw.spice
	sed -e '1i * generated from rtl/ by make synth (yosys write_spice, then sed adds VDD and VSS), do not edit' \
	    -e 's/^\(\.SUBCKT .*\)$$/\1 VDD VSS/' \
	    -e 's/^\(X.*\) \([^ ]*\)$$/\1 VDD VSS \2/' $< > $@
	@echo "cells = $$(grep -c '^X' $@)"
	@echo "flip_flops = $$(grep -c ' sg13g2_df' $@)"

# the logic through the stock OpenROAD flow to a routed layout, then its slacks and violations
flow:
	flow/flow.sh
	python3 benches/flow_post.py $(BUILD)/flow/reports/ihp-sg13g2/duitune/base

# the directed logic test, then unit tests of the benches' measurements
test: test-rtl $(VENV)/ready
	$(PIP) $(PYTEST)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the main job: the whole circuit searches against a 5 MHz reference at tt
loop: rtl layout
	signoff sim signoff/duitune.toml loop --corner tt

# the transconductor array, drawn with the kit's PCells
# The kit's PCell library writes each preprocessed PCell module into TMPDIR under a fixed name and
# deletes it once loaded, so two klayout runs that share TMPDIR delete each other's file (the
# faults check builds its copies of the project side by side): each build tree gets its own TMPDIR.
KLAYOUT := mkdir -p $(BUILD)/tmp && TMPDIR=$(abspath $(BUILD))/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

# every drawn block, each also built alone by make layout-CELL
LAYOUTS := gm_array cmfb bias slicer

layout: $(LAYOUTS:%=layout-%)

layout-%:
	@mkdir -p $(BUILD)/layout
	$(KLAYOUT) layout/$*.py

# the results table of the README and the datasheet, from the reports of the last whole .ci/run
results:
	python3 doc/results_table.py

layout-png: layout
	for cell in $(LAYOUTS); do klayout -zz -rd cell=$$cell -r layout/plot.py || exit 1; done

# runs too long for CI, recorded in doc/verification.rst
CROSSINGS := ss_cold,ff_hot_low,ff_wcs_cold_low,ss_bcs_hot_high,sf,fs

crossings: rtl layout
	signoff sim benches/crossings.toml bias cmfb trim_range wake tone2m --corner $(CROSSINGS) -j 3 --out $(BUILD)/crossings

# the slicer's trim range where the sf process meets wcs passives, low supply and 0 C
crossing-trim:
	commit=$$($(COMMIT)) && \
	signoff sim benches/crossings.toml trim_range --corner sf_wcs_cold_low --out $(BUILD)/crossing_trim; \
	status=$$?; echo $$commit > $(BUILD)/crossing_trim/commit; exit $$status

# source impedance of VDUM from the bias cell alone
vdum:
	commit=$$($(COMMIT)) && \
	signoff sim benches/crossings.toml vdum --corner tt --out $(BUILD)/vdum; \
	status=$$?; echo $$commit > $(BUILD)/vdum/commit; exit $$status

# one transconductor unit alone at the three corners, with its tails at 333 nA
unit:
	commit=$$($(COMMIT)) && \
	signoff sim benches/crossings.toml unit --corner tt,slow_cold,fast_hot -j 3 --schematic --out $(BUILD)/unit; \
	status=$$?; echo $$commit > $(BUILD)/unit/commit; exit $$status

# wake-up from the power-down floor with every drawn block extracted, at the 10 MHz code of tt and the
# top code, every Q setting, over the corners and the ends of the supply and temperature ranges
WAKE_CODES_JOBS ?= 6
wake-codes: layout
	commit=$$($(COMMIT)) && \
	signoff sim signoff/bias.toml wake_10m --corner tt,slow_cold,fast_hot --at vdd=1.14,1.26 --at temp=0,85 \
	    --at code=82,127 --at q=1,2,3,5,10 -j $(WAKE_CODES_JOBS) --out $(BUILD)/wake_codes; \
	status=$$?; echo $$commit > $(BUILD)/wake_codes/commit; exit $$status

# the whole loop at 2 and 10 MHz at the three corners
LOOP_RANGE_JOBS ?= 6
loop-range: rtl layout
	commit=$$($(COMMIT)) && \
	signoff sim benches/loop_range.toml loop_2m loop_10m --corner tt,slow_cold,fast_hot -j $(LOOP_RANGE_JOBS) --out $(BUILD)/loop_range; \
	status=$$?; echo $$commit > $(BUILD)/loop_range/commit; exit $$status

loop-mismatch: rtl layout
	signoff sim benches/mismatch.toml loop --corner tt --samples 3 -j 3 --out $(BUILD)/loop_mismatch

# the search on the model over a draw of slicer offsets and a REF grid from 2 to 10 MHz, at each corner
# MODEL_RUN may name an earlier run of the model bench at these corners, which is then not repeated.
MODEL_CORNERS := tt,slow_cold,fast_hot
MODEL_SEARCH := $(BUILD)/model_search
MODEL_RUN ?= $(MODEL_SEARCH)/filter

model-search: rtl layout
ifeq ($(MODEL_RUN),$(MODEL_SEARCH)/filter)
	signoff sim signoff/duitune.toml model --corner $(MODEL_CORNERS) -j 2 --out $(MODEL_RUN)
endif
	signoff sim signoff/duitune.toml slicer --corner tt --samples 30 -j 2 --out $(MODEL_SEARCH)/slicer
	python3 model/search.py $(MODEL_RUN) $(MODEL_SEARCH)/slicer > $(MODEL_SEARCH)/search.txt || { cat $(MODEL_SEARCH)/search.txt; exit 1; }
	cat $(MODEL_SEARCH)/search.txt

# the datasheet's curves, too long for CI, recorded in doc/curves.rst; at most two jobs at a time.
# signoff empties each run folder first, so the commit is taken before the run and written after it.
CURVES := $(BUILD)/curves
COMMIT := git describe --always --dirty --abbrev=7

curves: curves-datasheet curves-power curves-logic-power curves-tuning curves-loop curves-wake
.NOTPARALLEL: curves

curves-datasheet: layout
	commit=$$($(COMMIT)) && \
	signoff sim benches/datasheet.toml ds_thd ds_noise --corner tt -j 2 --out $(CURVES)/datasheet && \
	echo $$commit > $(CURVES)/datasheet/commit

curves-power: layout
	commit=$$($(COMMIT)) && \
	signoff sim benches/datasheet.toml ds_power --corner tt --out $(CURVES)/power && \
	echo $$commit > $(CURVES)/power/commit

curves-logic-power: synth
	commit=$$($(COMMIT)) && \
	signoff sim benches/datasheet.toml ds_logic_power --corner tt --out $(CURVES)/logic_power && \
	echo $$commit > $(CURVES)/logic_power/commit

# --corner holds the rows meant for tt alone to the other corners as well, where tune_high_tt
# misses, so the exit status says nothing; the post is run again on each corner's folder instead,
# which fails on a run that left its grids incomplete
curves-tuning: layout
	commit=$$($(COMMIT)) && \
	{ signoff sim signoff/duitune.toml tuning --corner tt,slow_cold,fast_hot -j 2 --out $(CURVES)/tuning; true; } && \
	for corner in tt slow_cold fast_hot; do \
	  python3 benches/tuning_post.py $(CURVES)/tuning/spec/tuning/$$corner > /dev/null || exit 1; \
	done && \
	echo $$commit > $(CURVES)/tuning/commit

curves-loop: rtl layout
	commit=$$($(COMMIT)) && \
	signoff sim signoff/duitune.toml loop --corner tt --out $(CURVES)/loop && \
	echo $$commit > $(CURVES)/loop/commit

curves-wake: layout
	commit=$$($(COMMIT)) && \
	signoff sim signoff/duitune.toml wake --corner fast_hot --out $(CURVES)/wake && \
	echo $$commit > $(CURVES)/wake/commit

# PNGs in doc/ from the curves' run folders
plots: $(VENV)/ready
	$(PIP) $(MATPLOTLIB)
	$(PYTHON) doc/plots.py $(CURVES) $(PLOTS)

# signoff keeps its run folders in build/ too, so only these are removed
clean:
	rm -rf $(BUILD)/rtl $(BUILD)/synth $(BUILD)/flow $(BUILD)/logic
