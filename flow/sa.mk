# Sense amplifier records, outside CI

SA_RECORD ?= model/records/sa_corners.csv
SA_DIR := build/signoff/sa
SA_CORNERS := tt ss_cold ff_hot sf_hot fs_cold
SA_SAMPLES ?= 100
SA_JOBS ?= 2

SA_LOGS := $(foreach corner,$(SA_CORNERS),$(SA_DIR)/offset/$(corner).log $(SA_DIR)/noise/$(corner).log)

.PHONY: sa-records sa-runs

# Run every corner one after another, then write the record only if every run passed
sa-records: all
	@mkdir -p $(SA_DIR)
	@status=0; $(MAKE) --no-print-directory -k -j 1 sa-runs || status=$$?; \
	for log in $(SA_LOGS); do \
	  echo "== $$log"; grep -E '^(row |[a-z_]+ [a-z_0-9]+( mismatch)?: |cpu_minutes|wall_minutes|exit_status)' $$log; \
	done; \
	if [ $$status -ne 0 ]; then echo "sa-records: a run failed, $(SA_RECORD) is left as it was"; exit $$status; fi
	$(PYTHON) scripts/sa_records.py --offset $(SA_DIR)/offset --noise $(SA_DIR)/noise \
	  --corners $(SA_CORNERS) --samples $(SA_SAMPLES) -o $(SA_RECORD)

sa-runs: $(SA_LOGS)

# Offset samples at one corner, SA_JOBS at a time
$(SA_DIR)/offset/%.log: FORCE
	@mkdir -p $(dir $@)
	@echo "sa-records: offset at $*, $(SA_SAMPLES) samples"
	@$(TIME) -o $@.time -f '%e %U %S' $(SIGNOFF) sim signoff/rom.toml offset --samples $(SA_SAMPLES) \
	  --corner $* -j $(SA_JOBS) --out $(SA_DIR)/offset/$* -D CODE=$(CODE) >$@ 2>&1; \
	status=$$?; \
	awk '/^[0-9]/ { printf "cpu_minutes = %.2f\nwall_minutes = %.2f\n", ($$2 + $$3) / 60, $$1 / 60 }' $@.time >>$@; \
	echo "exit_status = $$status" >>$@; \
	rm -f $@.time; \
	tail -n 4 $@; exit $$status

# Noise estimate at one corner
$(SA_DIR)/noise/%.log: FORCE
	@mkdir -p $(dir $@)
	@echo "sa-records: noise at $*"
	@$(SIGNOFF) sim signoff/rom.toml sa_noise --corner $* -j 1 --out $(SA_DIR)/noise/$* -D CODE=$(CODE) >$@ 2>&1; \
	status=$$?; \
	echo "exit_status = $$status" >>$@; \
	tail -n 2 $@; exit $$status
