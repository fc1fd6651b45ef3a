# DULTRA build, typical-corner results and checks

SIGNOFF_CONFIG := signoff/dultra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stb thd ron wakeup startup function sleep ramp
TYPICAL := $(patsubst %,build/typical/%.txt,$(BENCHES)) build/typical/core.txt
CORE_CONFIG := signoff/dultra_core.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)

LAYOUT := build/gds/dultra_core.gds

.PHONY: all packages layout results test check signoff clean
.DELETE_ON_ERROR:

all: packages seq layout
	@$(MAKE) --no-print-directory -j$(JOBS) results

include mk/seq.mk
include mk/runs.mk
include mk/crossings.mk
include mk/records.mk
include mk/datasheet.mk
include mk/review.mk
include mk/tolerance.mk
include mk/psrr.mk

packages: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

layout: $(LAYOUT)

$(LAYOUT): layout/dultra_core.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/dultra_core.py $@

# one bench at the typical corner, no mismatch
build/typical/%.txt: $(LAYOUT) $(SEQ_BUILD)/dultra_seq.spice $(wildcard netlist/*.spice benches/*.sp benches/lib/*.spice benches/post/*.py) $(SIGNOFF_CONFIG)
	@mkdir -p $(dir $@)
	signoff sim $(SIGNOFF_CONFIG) $* --corner tt --samples 0 > $@.log 2>&1 || (cat $@.log; false)
	grep -E '^$* tt:' $@.log > $@

# the drawn core alone
build/typical/core.txt: $(LAYOUT) benches/core.sp benches/lib/cmut.spice netlist/dultra_core.spice $(CORE_CONFIG)
	@mkdir -p $(dir $@)
	signoff sim $(CORE_CONFIG) core --corner tt --samples 0 > $@.log 2>&1 || (cat $@.log; false)
	grep -E '^core tt:' $@.log > $@

results: $(TYPICAL)
	@echo "Typical corner (tt, 1.8 V, 27 C), core extracted, other blocks schematic:"
	@cat $(TYPICAL)

test: packages
	$(PYTHON) -m pytest -q tests

signoff: seq layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
