# One signoff sim run a log, for the targets outside CI that run benches at named corners

# $(eval $(call corner_runs,FOLDER,CONFIG,MORE)) makes FOLDER/CORNER/BENCH.log, with MORE as
# further prerequisites. signoff sim exits 1 for a missed row as well as for a run that gave no
# value, so the log must also hold the bench's figure line and no unmeasured row.
define corner_runs
$(1)/%.log: $(LAYOUT) $(SEQ_BUILD)/dultra_seq.spice $(wildcard netlist/*.spice benches/*.sp benches/lib/*.spice benches/post/*.py) $(SIGNOFF_CONFIG) $(2) $(3)
	@mkdir -p $$(dir $$@)
	@echo "signoff sim $$(*F) --corner $$(*D)"
	@status=0; \
	signoff sim $(2) $$(*F) --corner $$(*D) --samples 0 -j 1 --out $(1)/$$* > $$@.part 2>&1 || status=$$$$?; \
	if [ $$$$status -gt 1 ] || ! grep -Eq '^$$(*F) $$(*D): [A-Za-z_][A-Za-z0-9_]*=' $$@.part || grep -q '^row [^,]*, not measured' $$@.part; then \
	  cat $$@.part; echo "$$(*F) at $$(*D) failed (exit $$$$status), see $$@.part" >&2; exit 1; \
	fi
	@mv $$@.part $$@
endef
