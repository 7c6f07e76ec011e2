# regtap build and run

SHELL := /bin/bash
BUILD := build
CONFIG := signoff/regtap.toml
CORNER ?= typical
PYTHON ?= python3

RTL := rtl/regtap_ctrl.sv
COSIM := $(BUILD)/rtl/regtap_cosim.vvp

.PHONY: all rtl channel test signoff clean

all: rtl

rtl: $(COSIM)

# compile the logic for d_cosim
$(COSIM): sim/regtap_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ sim/regtap_cosim.sv $(RTL)

# draw the string DAC core
PYTHON_EXE ?= /opt/eda/bin/python
LAYOUT := $(BUILD)/layout/string_dac.gds

.PHONY: layout
layout: $(LAYOUT)

$(LAYOUT): layout/string_dac.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/string_dac.py $@

# run the whole channel at one corner
channel: rtl $(LAYOUT)
	signoff sim $(CONFIG) channel --corner $(CORNER)

# run each block's bench at the crossed corners, results in build/crossed
.PHONY: crossed
crossed: $(LAYOUT)
	crossed/run.sh

# run the project's own tests
test: rtl
	$(PYTHON) -m pytest -q tests

# run every check of the configuration
signoff: rtl $(LAYOUT)
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# power-sequencing runs, every case at its corners, results in build/sequence
SEQUENCE_VVP := $(BUILD)/rtl/regtap_cosim_random.vvp $(BUILD)/rtl/regtap_cosim_ready.vvp

$(SEQUENCE_VVP): $(BUILD)/rtl/%.vvp: sim/%.sv sim/regtap_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $< sim/regtap_cosim.sv $(RTL)

.PHONY: sequence
sequence: $(COSIM) $(SEQUENCE_VVP) $(LAYOUT)
	$(PYTHON) sequence/run.py $(CASES)

# datasheet curves from a sign-off run (needs matplotlib)
RUN ?= $(BUILD)/signoff/regtap
.PHONY: plots
plots: $(LAYOUT)
	$(PYTHON) scripts/plots.py $(RUN)

# electrical table of the datasheet from a sign-off run
TITLE ?= From the sign-off run in $(RUN).
.PHONY: table
table:
	$(PYTHON) scripts/datasheet_table.py $(CONFIG) $(RUN) "$(TITLE)"

# place and route the calibration logic, results in build/flow
.PHONY: flow
flow:
	flow/run.sh $(BUILD)/flow
