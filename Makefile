CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
CS ?= 3.2p
CS2 ?= 0
DIFF ?= 0
TRIM ?=
PYTHON_EXE ?= /opt/eda/bin/python3

# Python runs in the project's own environment, built from requirements.txt on first use; its
# bin/ leads PATH, so the benches that signoff starts as python3 run in it too
# the interpreter that the environment is made from, also when make runs inside it
BASE_PYTHON := $(shell python3 -c 'import sys; print(getattr(sys, "_base_executable", sys.executable))')
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all build venv run trim model sar flow core crossings mismatch mismatch-diff trimstep drift contributions noisy-trim trim-model tolerances offset-curve plots test pytest signoff signoff-comparator signoff-dricap clean

all: build

build: venv build/sar_cosim.vvp

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/sar_cosim.vvp: rtl/sar.sv rtl/sar_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# arguments are checked before anything is built, drawn or extracted
run:
	@$(BASE_PYTHON) -m dricap.arguments run '--corner=$(CORNER)' '--temp=$(TEMP)' '--vdd=$(VDD)' '--cs=$(CS)' '--cs2=$(CS2)' '--diff=$(DIFF)' '--trim=$(TRIM)'
	@$(MAKE) --no-print-directory build core
	@$(PYTHON) -m dricap.cli run '--corner=$(CORNER)' '--temp=$(TEMP)' '--vdd=$(VDD)' '--cs=$(CS)' '--cs2=$(CS2)' '--diff=$(DIFF)' '--trim=$(TRIM)'

trim:
	@$(BASE_PYTHON) -m dricap.arguments trim '--corner=$(CORNER)'
	@$(MAKE) --no-print-directory build core
	@$(PYTHON) -m dricap.cli trim '--corner=$(CORNER)'

model: build core
	@$(PYTHON) -m dricap.modelrun '--corner=$(CORNER)' '--temp=$(TEMP)' '--vdd=$(VDD)'

sar: venv
	$(PYTHON) -m dricap.sarbench

flow: venv
	$(PYTHON) -m dricap.flow

core:
	$(PYTHON_EXE) layout/comparator_core.py build/layout/comparator_core.gds
	signoff extract signoff/comparator.toml comparator_core

crossings: build
	$(PYTHON) -m dricap.crossings

mismatch: build
	$(PYTHON) -m dricap.mismatch

mismatch-diff: build core
	$(PYTHON) -m dricap.mismatchdiff

trimstep: venv
	$(PYTHON) -m dricap.trimstep

drift: build core
	$(PYTHON) -m dricap.drift

contributions: venv
	$(PYTHON) -m dricap.contributions

noisy-trim: venv core
	$(PYTHON) -m dricap.noisytrim

trim-model: venv
	$(PYTHON) -m dricap.searchmodel

tolerances: build core
	$(PYTHON) -m dricap.tolerances

offset-curve: build
	$(PYTHON) -m dricap.offset_curve

plots: venv
	PYTHONPATH=. $(PYTHON) doc/plots/transfer.py
	PYTHONPATH=. $(PYTHON) doc/plots/offset_curve.py

pytest: build
	$(PYTHON) -m pytest -q tests

# the two configurations and the unit tests share the cores: signoff runs a configuration's
# benches eight at a time, and the comparator's and the tests' work fills the cores that the
# macro's longest benches leave free; each target's output is printed whole when it ends
SIGNOFF_RUNS = signoff-comparator signoff-dricap

signoff: build core
	@$(MAKE) --no-print-directory -j2 --output-sync=target $(SIGNOFF_RUNS)

signoff-comparator:
	signoff run signoff/comparator.toml

signoff-dricap:
	signoff run signoff/dricap.toml

test: build core
	@$(MAKE) --no-print-directory -j3 --output-sync=target pytest $(SIGNOFF_RUNS)

clean:
	rm -rf build
