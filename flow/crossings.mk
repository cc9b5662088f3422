# Crossing corners, outside CI

CROSSING_CONFIG := benches/crossings.toml
CROSSING_DIR := build/signoff/crossings
CROSSING_CORNERS := ss_cold ff_low_hot ss_hot ss_passive_bcs ff_passive_wcs
PASSIVE_CORNERS := ss_passive_bcs ff_passive_wcs
SHARE_CORNERS := $(PASSIVE_CORNERS) ss_high_cold
CROSSING_JOBS ?= 3
OFFSET_SAMPLES ?= 20
TIME ?= /usr/bin/time

# Share at the passive crossings and slow, cold and high, then the block benches at every crossing
CROSSING_RUNS := $(foreach corner,$(SHARE_CORNERS),share/$(corner)) \
	$(foreach corner,$(CROSSING_CORNERS),decode/$(corner) units/$(corner) offset/$(corner))

# Drawn array at every crossing, from its own configuration
CROSSING_CONFIG_array := benches/crossings_array.toml
ARRAY_CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),array/$(corner))

crossing_bench = $(word 1,$(subst /, ,$(1)))
crossing_config = $(or $(CROSSING_CONFIG_$(call crossing_bench,$(1))),$(CROSSING_CONFIG))

CROSSING_LOGS := $(addprefix $(CROSSING_DIR)/,$(addsuffix .log,$(CROSSING_RUNS) $(ARRAY_CROSSING_RUNS)))

.PHONY: crossings crossing-runs

# Run every crossing, then list the figures and CPU time of each run
crossings: all
	@mkdir -p $(CROSSING_DIR)
	@status=0; $(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) crossing-runs || status=$$?; \
	for log in $(CROSSING_LOGS); do \
	  echo "== $$log"; grep -E '^(row |[a-z_]+ [a-z_0-9]+( mismatch)?: |cpu_minutes|exit_status)' $$log; \
	done; exit $$status

crossing-runs: $(CROSSING_LOGS)

# One bench at one corner on one core, with its own run folder
$(CROSSING_LOGS): $(CROSSING_DIR)/%.log: FORCE
	@mkdir -p $(dir $@)
	@echo "crossings: $(call crossing_bench,$*) at $(notdir $*)"
	@$(TIME) -o $@.time -f '%U %S' $(SIGNOFF) sim $(call crossing_config,$*) $(call crossing_bench,$*) \
	  --corner $(notdir $*) -j 1 --out $(CROSSING_DIR)/$* -D CODE=$(CODE) \
	  $(if $(filter offset/%,$*),--samples $(OFFSET_SAMPLES)) >$@ 2>&1; \
	status=$$?; \
	awk '/^[0-9]/ { printf "cpu_minutes = %.2f\n", ($$1 + $$2) / 60 }' $@.time >>$@; \
	echo "exit_status = $$status" >>$@; \
	rm -f $@.time; \
	tail -n 3 $@; exit $$status
