# Runs that the design document and the review table cite, outside CI

REVIEW_CONFIG := signoff/review/dultra_review.toml
REVIEW_BUILD := build/review
REVIEW_CORNERS := tt ss_cold ss_hot ff_hot
REVIEW_RUNS := $(foreach corner,$(REVIEW_CORNERS),$(REVIEW_BUILD)/op_$(corner).txt $(REVIEW_BUILD)/selchange_$(corner).txt)
REVIEW_JOBS ?= 4

.PHONY: review-runs

review-runs: seq layout
	@$(MAKE) --no-print-directory -j$(REVIEW_JOBS) $(REVIEW_RUNS)
	@cat $(REVIEW_RUNS)

# device probes need the schematic core; at DC it matches the extracted one
$(REVIEW_BUILD)/op_%.txt: netlist/dultra_core.spice netlist/dultra_bias.spice benches/op.sp $(REVIEW_CONFIG)
	@mkdir -p $(REVIEW_BUILD)
	@rm -rf $(REVIEW_BUILD)/op_$*
	signoff sim $(REVIEW_CONFIG) op --corner $* --samples 0 --schematic -j 1 --out $(REVIEW_BUILD)/op_$* > $@.log 2>&1 || (cat $@.log; false)
	grep -E '^op $*:' $@.log > $@

$(REVIEW_BUILD)/selchange_%.txt: $(LAYOUT) $(SEQ_BUILD)/dultra_seq.spice $(wildcard netlist/*.spice benches/lib/*.spice benches/post/*.py) benches/selchange.sp $(REVIEW_CONFIG)
	@mkdir -p $(REVIEW_BUILD)
	@rm -rf $(REVIEW_BUILD)/selchange_$*
	signoff sim $(REVIEW_CONFIG) selchange --corner $* --samples 0 -j 1 --out $(REVIEW_BUILD)/selchange_$* > $@.log 2>&1 || (cat $@.log; false)
	grep -E '^selchange $*:' $@.log > $@
