# DULTRA build, typical-corner results and checks

SIGNOFF_CONFIG := signoff/dultra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stb thd ron wakeup startup function sleep ramp
TYPICAL := $(patsubst %,build/typical/%.txt,$(BENCHES))
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all packages results test check signoff clean
.DELETE_ON_ERROR:

all: packages seq
	@$(MAKE) --no-print-directory -j$(JOBS) results

include mk/seq.mk
include mk/crossings.mk

packages: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# one bench at the typical corner, no mismatch
build/typical/%.txt: $(SEQ_BUILD)/dultra_seq.spice $(wildcard netlist/*.spice benches/*.sp benches/lib/*.spice benches/post/*.py) $(SIGNOFF_CONFIG)
	@mkdir -p $(dir $@)
	signoff sim $(SIGNOFF_CONFIG) $* --corner tt --samples 0 > $@.log 2>&1 || (cat $@.log; false)
	grep -E '^$* tt:' $@.log > $@

results: $(TYPICAL)
	@echo "Typical corner (tt, 1.8 V, 27 C), schematic:"
	@cat $(TYPICAL)

test: packages
	$(PYTHON) -m pytest -q tests

signoff: seq
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
