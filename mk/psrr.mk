# Supply paths: each path's share of the gain from VDD to OUT at the four corners, outside CI

PSRR_CONFIG := signoff/psrr/dultra_psrr.toml
PSRR_SPLIT_CONFIG := signoff/psrr/dultra_psrr_split.toml
PSRR_CORNERS := tt ss_cold ss_hot ff_hot
PSRR_JOBS ?= 3
PSRR_BUILD := build/psrr
PSRR_RUNS := $(foreach core,drawn split,$(patsubst %,$(PSRR_BUILD)/$(core)/%/psrr_paths.log,$(PSRR_CORNERS)))

.PHONY: psrr-paths

# signoff shortens the figure line, so the table is read from each run's own log
psrr-paths: seq layout
	@$(MAKE) --no-print-directory -k -j$(PSRR_JOBS) $(PSRR_RUNS)
	@for core in drawn split; do for corner in $(PSRR_CORNERS); do \
	  grep -E '^[a-z0-9_]+ = ' $(PSRR_BUILD)/$$core/$$corner/psrr_paths/spec/psrr_paths/$$corner/run.log | sed "s|^|$$core $$corner |"; \
	done; done > $(PSRR_BUILD)/paths.txt
	@echo "revision $$(git describe --always --dirty), figures in $(PSRR_BUILD)/paths.txt"

# The follower's drain on a node of its own, tied to VDD through 1 mOhm, so that the bench can
# hold it still; the split core is a schematic, because the drawn core has no such node.
$(PSRR_BUILD)/dultra_core_split.spice: netlist/dultra_core.spice
	@mkdir -p $(dir $@)
	sed -e 's/^XM3 VDD D1 VO VO /XM3 VDDF D1 VO VO /' -e 's/^\.ends dultra_core/Rfollow VDDF VDD 1m\n&/' $< > $@
	@grep -q '^XM3 VDDF ' $@ || { echo "$<: no follower XM3 on VDD to split" >&2; rm -f $@; exit 1; }

$(eval $(call corner_runs,$(PSRR_BUILD)/drawn,$(PSRR_CONFIG)))
$(eval $(call corner_runs,$(PSRR_BUILD)/split,$(PSRR_SPLIT_CONFIG),$(PSRR_BUILD)/dultra_core_split.spice))
