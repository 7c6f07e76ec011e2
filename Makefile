# regtap build and run

SHELL := /bin/bash
BUILD := build
CONFIG := signoff/regtap.toml
CORNER ?= typical
PYTHON ?= python3
TESTS ?= tests

RTL := rtl/regtap_ctrl.sv
COSIM := $(BUILD)/rtl/regtap_cosim.vvp

.PHONY: all rtl channel test venv signoff clean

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

# Python for the tests and the plots
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := $(BUILD)/venv
VENV_PYTHON := $(VENV)/bin/python
VENV_PACKAGES := pytest==9.2.0 matplotlib==3.11.2
VENV_READY := $(VENV)/ready

venv: $(VENV_READY)

# Rebuild the venv when the package list above changes, since the stamp holds
# the list that was installed.
ifneq ($(file < $(VENV_READY)),$(VENV_PACKAGES))
.PHONY: $(VENV_READY)
endif

# install the packages, and write the stamp only once they are in
$(VENV_READY):
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	echo "$(VENV_PACKAGES)" > $@

# Run the whole channel at one corner. Its folder is not build/signoff/regtap,
# which every run empties first and make plots reads.
channel: rtl $(LAYOUT)
	signoff sim $(CONFIG) channel --corner $(CORNER) --out $(BUILD)/channel/$(CORNER)

# run each bench at the crossed corners, results in build/crossed
.PHONY: crossed
crossed: $(LAYOUT)
	crossed/run.sh

# Run the project's own tests. pytest exits 5 when it collects nothing, and
# that is reported and fails like any other error.
test: rtl $(VENV_READY)
	$(VENV_PYTHON) -m pytest -q -p no:cacheprovider $(TESTS) || { status=$$?; \
	    [ $$status -ne 5 ] || echo "make test: no test collected in $(TESTS)" >&2; exit $$status; }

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

# datasheet curves from a sign-off run, drawn with the venv's matplotlib
RUN ?= $(BUILD)/signoff/regtap
.PHONY: plots
plots: $(LAYOUT) $(VENV_READY)
	$(VENV_PYTHON) scripts/plots.py $(RUN)

# electrical table of the datasheet from a sign-off run
TITLE ?= From the sign-off run in $(RUN).
.PHONY: table
table:
	$(PYTHON) scripts/datasheet_table.py $(CONFIG) $(RUN) "$(TITLE)"

# place and route the calibration logic, results in build/flow
.PHONY: flow
flow:
	flow/run.sh $(BUILD)/flow
