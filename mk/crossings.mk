# Crossing corners: each block's shortest bench once at each crossing, outside CI

CROSSINGS_CONFIG := signoff/crossings/dultra_crossings.toml
CROSSINGS := ff_hot_hipass ff_hot_lowv ff_cold sf_cold fs_cold ss_cold_hipass
CROSSINGS_BENCHES := wakeup thd noise stb ac ron
CROSSINGS_JOBS ?= 3
CROSSINGS_BUILD := build/crossings
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS),$(CROSSINGS_BUILD)/$(corner)/$(bench).log))

.PHONY: crossings

crossings: seq
	@$(MAKE) --no-print-directory -k -j$(CROSSINGS_JOBS) doc/crossings.md

$(eval $(call corner_runs,$(CROSSINGS_BUILD),$(CROSSINGS_CONFIG)))

doc/crossings.md: $(CROSSINGS_RUNS) scripts/crossings_report.py
	@echo "crossings_report $@"
	@$(PYTHON) scripts/crossings_report.py --config $(CROSSINGS_CONFIG) --corners "$(CROSSINGS)" \
	  --revision "$$(git describe --always --dirty)" --out $@ $(CROSSINGS_RUNS)
	@cat $@
