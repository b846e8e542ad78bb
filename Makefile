# Swetra receiver slice

PYTHON_HOST ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/swetra.toml
CORNER ?= tt
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup build channel frontend trim blocks lane interp offset logic-bench flow test signoff results clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Model library and logic bench, built from source
build: model logic

# Regenerate the channel subcircuit and its loss plot
channel: setup
	$(PYTHON) channel/make_channel.py --plot doc/img/channel_loss.png

# Pad and CTLE with the model's fit of them at one corner
frontend: setup
	signoff sim $(CONFIG) frontend --corner $(CORNER)

# One slicer's trim transfer at one corner
trim: setup
	signoff sim $(CONFIG) trim --corner $(CORNER)

# Block benches at one corner
blocks: setup build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# Whole transistor lane at one corner
lane: setup build
	signoff sim $(CONFIG) lane --corner $(CORNER)

# Phase interpolator walked through all 64 settings at one corner
interp: setup build
	signoff sim $(CONFIG) interp --corner $(CORNER)

# Offset bench with the fixed-seed mismatch at one corner
offset: setup build
	signoff sim $(CONFIG) offset --corner $(CORNER)

# Logic bench around the model, with the Icarus reset test
logic-bench: setup build
	signoff sim $(CONFIG) logic

# rx_logic through OpenROAD-flow-scripts, routed and timed at slow and fast
flow: setup
	signoff sim $(CONFIG) flow

test: setup build
	$(PYTHON) -m pytest -q tests

signoff: setup build
	signoff run $(CONFIG)

# Tables and plots of the datasheet from the last sign-off run
RUN := build/signoff/swetra/spec
results: setup
	$(PYTHON) doc/make_results.py --run $(RUN)
	$(PYTHON) benches/plot_lane.py $(RUN)/lane/ss_cold/lane doc/img/lane_eye_ss_cold.png --title "Slicer input, transistor lane at ss_cold (smallest eye), schematic, CI sign-off run"
	$(PYTHON) benches/plot_trim.py $(RUN) doc/img/trim_transfer.png
	$(PYTHON) benches/plot_interp.py $(RUN) doc/img/interp_transfer.png
	$(PYTHON) benches/plot_training.py $(RUN)/blocks/tt/training/trace.csv doc/img/training_trace_tt.png --title "Cold training and wake at tt, logic around the model, offsets from seed 20261, CI sign-off run"
	$(PYTHON) benches/plot_bathtub.py $(RUN)/blocks/ss_hot/margin/bathtub.csv doc/img/bathtub_ss_hot.png --run "CI sign-off run"
	$(PYTHON) benches/plot_scan.py $(RUN)/blocks/ss_hot/scan/scan.csv doc/img/scan_ss_hot.png --run "CI sign-off run"
	$(PYTHON) benches/plot_offset.py $(RUN)/offset/ss_hot/command.log doc/img/offset_ss_hot.png --title "Slicer offsets at ss_hot, fixed-seed mismatch, transistors (schematic), CI sign-off run"
	$(PYTHON) flow/plot_routed.py $(RUN)/flow/tt/orfs/reports/asap7/rx_logic/base/final_routing.webp.png doc/img/rx_logic_routed.png --title "rx_logic routed by OpenROAD-flow-scripts on asap7, CI sign-off run"
	$(PYTHON) model/make_ami.py --log $(RUN)/blocks/tt/command.log

clean:
	rm -rf build

# IBIS-AMI receiver model and its lane test driver
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -O2 -fPIC -std=c++17 -Wall -Wextra
MODEL_SOURCES := model/swetra_model.cpp model/ami.cpp
AMI_LOG ?= $(RUN)/blocks/tt/command.log

.PHONY: model model-ami

model: model/swetra_rx.so build/model/lane_check

model/swetra_rx.so: $(MODEL_SOURCES) model/swetra_model.h
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -shared -o $@ $(MODEL_SOURCES)

build/model/lane_check: tests/model/lane_check.cpp model/swetra_model.cpp model/swetra_model.h
	mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -o $@ tests/model/lane_check.cpp model/swetra_model.cpp

# Regenerate the .ami from the blocks bench log of a tt run
model-ami: setup
	$(PYTHON) model/make_ami.py --log $(AMI_LOG)

# Logic: Verilator bench around the model, Icarus reset test, lint and synthesis check
LOGIC_BUILD := build/logic
LOGIC_BENCH := $(LOGIC_BUILD)/logic_bench
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: logic logic-lint

logic: $(LOGIC_BENCH) $(LOGIC_BUILD)/reset_test.vvp

$(LOGIC_BENCH): $(LOGIC_RTL) benches/logic/logic_bench.cpp model/swetra_model.cpp model/swetra_model.h
	mkdir -p $(@D)
	verilator --cc --exe --build -j 2 -O2 -Wall --top-module rx_logic --Mdir $(LOGIC_BUILD)/obj \
		-o $(abspath $@) -CFLAGS "-std=c++17 -O2 -I$(abspath model)" \
		$(LOGIC_RTL) benches/logic/logic_bench.cpp model/swetra_model.cpp

$(LOGIC_BUILD)/reset_test.vvp: $(LOGIC_RTL) benches/logic/reset_test.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s reset_test benches/logic/reset_test.sv $(LOGIC_RTL)

logic-lint:
	mkdir -p $(LOGIC_BUILD)
	verilator --lint-only -Wall --top-module rx_logic $(LOGIC_RTL)
	yosys -q -p "read_slang $(LOGIC_RTL); synth -top rx_logic; tee -o $(LOGIC_BUILD)/synth_stat.txt stat"

# Crossed corners: the blocks, frontend and trim benches once at each crossing of
# process, supply, temperature and passive spread that the locked corners leave out
CROSSED := build/crossed
CROSSED_BENCHES := blocks frontend trim
CROSSED_RUNS := ss_cold_high_vdd ss_hot_high_vdd ff_hot_low_vdd \
	ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc ff_hot_low_vdd_high_rc
# Every crossing names all four settings, so that the rows written at a crossing add no
# point of their own to these runs.
CROSSED_ss_cold_high_vdd := --corner ss_cold --at temp=0 --at vdd=0.735 --at rspread=1.15 --at cspread=1.15
CROSSED_ss_hot_high_vdd := --corner ss_hot --at temp=100 --at vdd=0.735 --at rspread=1.15 --at cspread=1.15
CROSSED_ff_hot_low_vdd := --corner ff_cold --at temp=100 --at vdd=0.665 --at rspread=0.85 --at cspread=0.85
CROSSED_ss_cold_low_rc := --corner ss_cold --at temp=0 --at vdd=0.665 --at rspread=0.85 --at cspread=0.85
CROSSED_ss_hot_low_rc := --corner ss_hot --at temp=100 --at vdd=0.665 --at rspread=0.85 --at cspread=0.85
CROSSED_ff_cold_high_rc := --corner ff_cold --at temp=0 --at vdd=0.735 --at rspread=1.15 --at cspread=1.15
CROSSED_ff_hot_high_rc := --corner ff_cold --at temp=100 --at vdd=0.735 --at rspread=1.15 --at cspread=1.15
CROSSED_ff_hot_low_vdd_high_rc := --corner ff_cold --at temp=100 --at vdd=0.665 --at rspread=1.15 --at cspread=1.15
CROSSED_TARGETS := $(addprefix crossed-,$(CROSSED_RUNS))

.PHONY: crossed $(CROSSED_TARGETS)

crossed: $(CROSSED_TARGETS)
	$(PYTHON) benches/crossed_table.py --output doc/crossed_corners.rst \
		$(foreach run,$(CROSSED_RUNS),$(run)=$(CROSSED)/$(run))

# Run the three benches of one crossing one after another, each into its own folder
# with its exit status beside it. wire=1 also pins the rows written at wire=2, so that
# signoff runs no doubled-wire twin.
$(CROSSED_TARGETS): crossed-%: setup build
	mkdir -p $(CROSSED)/$*
	for bench in $(CROSSED_BENCHES); do \
		signoff sim -j 1 --out $(CROSSED)/$*/$$bench $(CONFIG) $$bench $(CROSSED_$*) --at wire=1 \
			> $(CROSSED)/$*/$$bench.log 2>&1; echo $$? > $(CROSSED)/$*/$$bench.status; \
	done

# Doubled wire loads: the blocks bench at each locked corner with wire = 2, outside CI,
# for the doubled-wire table of the datasheet. The front end, the lane and the offsets
# run at wire 2 inside the sign-off.
WIRE2 := build/wire2
WIRE2_CORNERS := tt ss_hot ss_cold ff_cold
WIRE2_TARGETS := $(addprefix wire2-,$(WIRE2_CORNERS))

.PHONY: wire2 $(WIRE2_TARGETS)

wire2: $(WIRE2_TARGETS)

# Run one corner and keep its exit status beside its log
$(WIRE2_TARGETS): wire2-%: setup build
	mkdir -p $(WIRE2)
	signoff sim -j 1 --out $(WIRE2)/$* $(CONFIG) blocks --corner $* --at wire=2 \
		> $(WIRE2)/$*.log 2>&1; echo $$? > $(WIRE2)/$*.status
