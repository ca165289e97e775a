CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
CS ?= 3.2p
TRIM ?=
PYTHON ?= python3

export TMPDIR := /tmp

.PHONY: all build run trim sar flow test pytest signoff clean

all: build

build: build/sar_cosim.vvp

build/sar_cosim.vvp: rtl/sar.sv rtl/sar_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

run: build
	@$(PYTHON) -m dricap.cli run --corner '$(CORNER)' --temp '$(TEMP)' --vdd '$(VDD)' --cs '$(CS)' --trim '$(TRIM)'

trim: build
	@$(PYTHON) -m dricap.cli trim --corner '$(CORNER)'

sar:
	$(PYTHON) -m dricap.sarbench

flow:
	$(PYTHON) -m dricap.flow

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/dricap.toml

test: pytest signoff

clean:
	rm -rf build
