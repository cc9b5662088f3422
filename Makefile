# Charge-sharing boot ROM

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CODE ?= code/rom.hex
PDK_ROOT ?= /opt/pdk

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

# Drawn blocks, and the target of the array's bench
BLOCKS = rom_sa rom_share rom_dummy
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/rom_array.gds build/array_target.inc $(BLOCKS:%=build/layout/%.gds)

build/layout/rom_array.gds: build/code.hex layout/rom_array.py scripts/rom_array.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/rom_array.py $< -o $@

# The kit's PCells run inside KLayout
build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r $< -rd output=$@

# Pictures of the drawn blocks for the documents
picture: build/layout/rom_array.gds $(BLOCKS:%=build/layout/%.gds)
	for cell in rom_array $(BLOCKS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds -o doc/$$cell.png || exit 1; done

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
	$(SIGNOFF) run signoff/rom_sa.toml
	$(SIGNOFF) run signoff/rom_share.toml -D CODE=$(CODE)
	$(SIGNOFF) run signoff/rom_dummy.toml -D CODE=$(CODE)
	$(SIGNOFF) run signoff/rom.toml -D CODE=$(CODE)

clean:
	rm -rf build
