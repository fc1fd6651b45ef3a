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

# signoff sim exits 1 for a missed row as well as for a run that gave no value, so
# the log must also hold the bench's figure line and no unmeasured row.
$(CROSSINGS_BUILD)/%.log: $(LAYOUT) $(SEQ_BUILD)/dultra_seq.spice $(wildcard netlist/*.spice benches/*.sp benches/lib/*.spice benches/post/*.py) $(SIGNOFF_CONFIG) $(CROSSINGS_CONFIG)
	@mkdir -p $(dir $@)
	@echo "signoff sim $(*F) --corner $(*D)"
	@status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(*F) --corner $(*D) --samples 0 -j 1 --out $(CROSSINGS_BUILD)/$* > $@.part 2>&1 || status=$$?; \
	if [ $$status -gt 1 ] || ! grep -Eq '^$(*F) $(*D): [A-Za-z_][A-Za-z0-9_]*=' $@.part || grep -q '^row [^,]*, not measured' $@.part; then \
	  cat $@.part; echo "$(*F) at $(*D) failed (exit $$status), see $@.part" >&2; exit 1; \
	fi
	@mv $@.part $@

doc/crossings.md: $(CROSSINGS_RUNS) scripts/crossings_report.py
	@echo "crossings_report $@"
	@$(PYTHON) scripts/crossings_report.py --config $(CROSSINGS_CONFIG) --corners "$(CROSSINGS)" \
	  --revision "$$(git describe --always --dirty)" --out $@ $(CROSSINGS_RUNS)
	@cat $@
