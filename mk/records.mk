# Long records from the model, outside CI

RECORDS_CONFIG := signoff/records/dultra_records.toml
RECORDS_CORNERS := tt ss_cold ss_hot ff_hot
RECORDS_JOBS ?= 2
RECORDS_BUILD := build/records
RECORDS_RUNS := $(patsubst %,$(RECORDS_BUILD)/%.log,$(RECORDS_CORNERS))
RECORDS_DOC := doc/long_records.md
RECORDS_REPORT = $(PYTHON) scripts/records_report.py --records $(RECORDS_BUILD) --out $(RECORDS_DOC)
REVISION = $$(git describe --always --dirty)

FAULT_PATCH := tests/faults/bias_boost_off.patch
FAULT_BUILD := $(RECORDS_BUILD)/fault
FAULT_TREE := $(FAULT_BUILD)/tree

.PHONY: records fault-echo

# Every corner runs even when one fails. A failed corner is listed in failures.txt and in the
# document, and the target still fails at the end.
records: seq layout
	@mkdir -p $(RECORDS_BUILD)
	@rm -f $(RECORDS_RUNS) $(RECORDS_BUILD)/*.failed
	@echo "revision $(REVISION), corners $(RECORDS_CORNERS), figures from the model fitted to block runs with the core extracted" > $(RECORDS_BUILD)/run.txt
	@status=0; \
	$(MAKE) --no-print-directory -k -j$(RECORDS_JOBS) $(RECORDS_RUNS) || status=1; \
	for corner in $(RECORDS_CORNERS); do \
	  if [ -f $(RECORDS_BUILD)/$$corner.failed ]; then cat $(RECORDS_BUILD)/$$corner.failed; fi; \
	done > $(RECORDS_BUILD)/failures.txt; \
	$(PYTHON) scripts/records_report.py --records $(RECORDS_BUILD) --collect $(RECORDS_CORNERS) || status=1; \
	$(RECORDS_REPORT) || status=1; \
	cat $(RECORDS_DOC); \
	exit $$status

# signoff sim exits 1 for a missed row as well as for a run that gave no value, so the log must
# also hold the bench's figure line and both tables
$(RECORDS_BUILD)/%.log: $(RECORDS_CONFIG)
	@rm -rf $(RECORDS_BUILD)/$*
	@echo "signoff sim records --corner $*"
	@status=0; \
	signoff sim $(RECORDS_CONFIG) records --corner $* --samples 0 -j 1 --out $(RECORDS_BUILD)/$* > $@.part 2>&1 || status=$$?; \
	tables=$(RECORDS_BUILD)/$*/spec/records/$*; \
	if [ $$status -gt 1 ] || ! grep -Eq '^records $*: [A-Za-z_][A-Za-z0-9_]*=' $@.part \
	   || [ ! -s $$tables/thd_sweep.csv ] || [ ! -s $$tables/echo_train.csv ]; then \
	  echo "records at $*: the run failed (exit $$status), see $@.part" > $(RECORDS_BUILD)/$*.failed; \
	  cat $@.part; cat $(RECORDS_BUILD)/$*.failed >&2; exit 1; \
	fi
	@mv $@.part $@

# The fault is applied to a copy of the tree as it stands (tracked files and new ones not
# ignored), so the repository and its index are never touched. Both runs are at tt.
fault-echo: seq layout
	@rm -rf $(FAULT_BUILD)
	@mkdir -p $(FAULT_TREE)
	@echo "revision $(REVISION), corner tt, earliest echo from the model fitted to block runs with the core extracted, on the tree and on a copy with $(FAULT_PATCH)" > $(RECORDS_BUILD)/fault_run.txt
	git ls-files -z --cached --others --exclude-standard | rsync -a --from0 --ignore-missing-args --files-from=- ./ $(FAULT_TREE)/
	patch -s -p1 -d $(FAULT_TREE) < $(FAULT_PATCH)
	$(MAKE) --no-print-directory -C $(FAULT_TREE) seq layout
	@status=0; \
	(signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 -j 1 --out $(FAULT_BUILD)/clean > $(FAULT_BUILD)/clean.log 2>&1) & clean=$$!; \
	(cd $(FAULT_TREE) && signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 -j 1 --out $(abspath $(FAULT_BUILD))/boost_off > $(abspath $(FAULT_BUILD))/boost_off.log 2>&1) & fault=$$!; \
	wait $$clean; wait $$fault; \
	echo "tree,earliest_echo_ns" > $(RECORDS_BUILD)/fault_echo.csv; \
	: > $(RECORDS_BUILD)/fault_failures.txt; \
	for tree in clean boost_off; do \
	  value=$$(awk -F, '$$1 == "model_earliest_echo" && $$2 == "tt" {print $$3}' $(FAULT_BUILD)/$$tree/spec/values.csv 2>/dev/null); \
	  if [ -n "$$value" ] && ! grep -q '^row [^,]*, not measured' $(FAULT_BUILD)/$$tree.log; then \
	    echo "$$tree,$$value" >> $(RECORDS_BUILD)/fault_echo.csv; \
	  else \
	    echo "fault-echo on the $$tree tree: the model run gave no earliest echo, see $(FAULT_BUILD)/$$tree.log" >> $(RECORDS_BUILD)/fault_failures.txt; \
	    tail -n 5 $(FAULT_BUILD)/$$tree.log; status=1; \
	  fi; \
	done; \
	cat $(RECORDS_BUILD)/fault_echo.csv $(RECORDS_BUILD)/fault_failures.txt; \
	$(RECORDS_REPORT) || status=1; \
	exit $$status
