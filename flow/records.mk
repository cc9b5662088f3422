# Model records and datasheet plots, outside CI

RECORDS_DIR := build/records
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_cold
RECORD_JOBS ?= 2

.PHONY: records plots

# Read-fail probability against K at every corner, from the model bench and the amplifier record
records: all model/records/sa_corners.csv
	$(SIGNOFF) sim signoff/rom.toml model --corner $(MODEL_CORNERS) -j $(RECORD_JOBS) --out $(RECORDS_DIR)/model -D CODE=$(CODE)
	$(SIGNOFF) sim signoff/rom.toml retain --corner ff_hot --out $(RECORDS_DIR)/retain -D CODE=$(CODE)
	$(PYTHON) model/read_fail.py --models $(RECORDS_DIR)/model/spec/model --retain $(RECORDS_DIR)/retain/spec/values.csv \
	  --sa model/records/sa_corners.csv --code $(CODE) -o model/records/read_fail.csv

# Datasheet plots from the records and an energy run at tt
plots: model/records/read_fail.csv
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	@# signoff sim exits 1 while the read_energy row is missed, so go on only where this run printed its figures
	rm -rf $(RECORDS_DIR)/energy
	$(SIGNOFF) sim signoff/rom.toml energy --corner tt --out $(RECORDS_DIR)/energy -D CODE=$(CODE) \
	  || grep -q '^energy_pj = ' $(RECORDS_DIR)/energy/spec/energy/tt/post.log
	$(PYTHON) model/plots.py --models $(RECORDS_DIR)/model/spec/model --read-fail model/records/read_fail.csv \
	  --energy $(RECORDS_DIR)/energy/spec/energy/tt/post.log -o doc
