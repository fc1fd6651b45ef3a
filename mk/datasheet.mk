# Datasheet: its own benches at the typical corner, then the generated document and plots

DATASHEET_CONFIG := signoff/datasheet/dultra_datasheet.toml
DATASHEET_BENCHES := recovery cin
DATASHEET_BUILD ?= build/datasheet
SIGNOFF_RUN ?= build/signoff
RECORDS ?= build/records
RUN_NAME ?=

.PHONY: datasheet-benches datasheet

datasheet-benches: seq layout
	@for bench in $(DATASHEET_BENCHES); do \
	  echo "signoff sim $$bench --corner tt"; \
	  rm -rf $(DATASHEET_BUILD)/$$bench; mkdir -p $(DATASHEET_BUILD); \
	  signoff sim $(DATASHEET_CONFIG) $$bench --corner tt --samples 0 -j 1 --out $(DATASHEET_BUILD)/$$bench \
	    > $(DATASHEET_BUILD)/$$bench.log 2>&1 || { cat $(DATASHEET_BUILD)/$$bench.log; exit 1; }; \
	  grep -E "^$$bench tt: " $(DATASHEET_BUILD)/$$bench.log || { cat $(DATASHEET_BUILD)/$$bench.log; exit 1; }; \
	done

# RUN_NAME names the run that made the inputs, for example RUN_NAME="clean-clone CI of 1a2b3c4"
datasheet:
	@test -n "$(strip $(RUN_NAME))" || { echo 'make datasheet needs RUN_NAME="the run that made the inputs"' >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --signoff-run $(SIGNOFF_RUN) --benches $(DATASHEET_BUILD) \
	  --records $(RECORDS) --run-name "$(RUN_NAME)" --out doc/datasheet.md
