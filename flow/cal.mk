# rom_cal co-simulation builds

IVERILOG ?= iverilog
CAL_SOURCES := rtl/rom_cal.sv benches/cal_top.sv
CAL_COMPILE = $(IVERILOG) -g2012 -s cal_top -o $@

.PHONY: cal-vvp cal-logic

cal-vvp: build/cal_read.vvp build/cal_reserved.vvp

build/cal_read.vvp: $(CAL_SOURCES)
	@mkdir -p build
	$(CAL_COMPILE) -DCAL_READ $(CAL_SOURCES)

build/cal_reserved.vvp: $(CAL_SOURCES)
	@mkdir -p build
	$(CAL_COMPILE) -DCAL_RESERVED $(CAL_SOURCES)

# All words at a fixed K, for example build/cal_read_k1.vvp
build/cal_read_k%.vvp: $(CAL_SOURCES)
	@mkdir -p build
	$(CAL_COMPILE) -DCAL_READ -DFORCE_K=$* $(CAL_SOURCES)

# One word held after calibration, for example build/cal_word63.vvp
build/cal_word%.vvp: $(CAL_SOURCES)
	@mkdir -p build
	$(CAL_COMPILE) -DCAL_WORD -DWORD_ADDR=$* $(CAL_SOURCES)

# The words that the retain and energy benches hold, taken from the code
build/cal_retain.vvp build/cal_energy.vvp: build/cal_%.vvp: $(CAL_SOURCES) build/code.hex scripts/rom_array.py
	$(CAL_COMPILE) -DCAL_WORD -DWORD_ADDR=$$($(PYTHON) scripts/rom_array.py build/code.hex --query $*-word) $(CAL_SOURCES)

cal-logic:
	python3 tests/logic/run.py
