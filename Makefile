# Charge-sharing boot ROM

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CODE ?= code/rom.hex

.PHONY: all array layout picture read bench setup test signoff clean FORCE

all: array layout cal-vvp build/cal_retain.vvp build/cal_energy.vvp build/cal_read_k1.vvp

# The code the build is made from; copied only when it changes, so that make follows CODE
build/code.hex: FORCE
	@mkdir -p build
	@$(PYTHON) scripts/rom_array.py $(CODE) --query retain-word >/dev/null
	@cmp -s $(CODE) $@ || { cp $(CODE) $@; echo "build: code from $(CODE)"; }

include flow/cal.mk
include flow/crossings.mk
include flow/sa.mk
include flow/records.mk
include flow/orfs.mk

# Array netlist, the layout's LVS reference
array: build/rom_array.spice

build/rom_array.spice: build/code.hex scripts/rom_array.py
	$(PYTHON) scripts/rom_array.py $< -o $@

# Array layout and the target of its bench
layout: build/layout/rom_array.gds build/array_target.inc

build/layout/rom_array.gds: build/code.hex layout/rom_array.py scripts/rom_array.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/rom_array.py $< -o $@

# Picture of the drawn array for the documents
picture: build/layout/rom_array.gds
	$(PYTHON_EXE) layout/rom_array_png.py $< -o doc/rom_array.png

build/array_target.inc: build/code.hex scripts/rom_array.py
	$(PYTHON) scripts/rom_array.py $< --bench $@

# Main job: the read bench at one corner
read: all
	$(SIGNOFF) sim signoff/rom.toml read --corner $(CORNER) -D CODE=$(CODE)

# One bench at one corner, for example make bench BENCH=share
bench: all
	$(SIGNOFF) sim signoff/rom.toml $(BENCH) --corner $(CORNER) -D CODE=$(CODE)

# Install pytest where it is missing
setup:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest numpy

test: setup all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tests/logic/run.py --code $(CODE)

signoff: all
	$(SIGNOFF) run signoff/rom_array.toml -D CODE=$(CODE)
	$(SIGNOFF) run signoff/rom.toml -D CODE=$(CODE)

clean:
	rm -rf build
