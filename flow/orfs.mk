# rom_cal on the stock OpenROAD flow

FLOW_JOBS ?= 2

.PHONY: flow

# Route rom_cal and print the figures of the flow bench
flow:
	$(PYTHON) flow/rom_cal_flow.py --jobs $(FLOW_JOBS)
