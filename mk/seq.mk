# Sequencer: gate netlist, logic bench and stock flow

SEQ_BUILD := build/seq
SEQ_RTL := rtl/dultra_seq.sv
SEQ_BENCH := tb/dultra_seq_model.sv tb/dultra_seq_tb.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
ICARUS_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s dultra_seq_tb

.PHONY: seq logic-bench flow

seq: $(SEQ_BUILD)/dultra_seq.v $(SEQ_BUILD)/dultra_seq.spice

$(SEQ_BUILD)/dultra_seq.v: $(SEQ_RTL) scripts/synth_seq.tcl
	@mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl -- $@

$(SEQ_BUILD)/dultra_seq.spice: $(SEQ_BUILD)/dultra_seq.v scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py $< $@

# The bench runs on the RTL and on the gate netlist, and the figure is the sum
logic-bench: $(SEQ_BUILD)/dultra_seq.v
	@iverilog $(ICARUS_FLAGS) -o $(SEQ_BUILD)/bench_rtl.vvp $(SEQ_BENCH) $(SEQ_RTL) $(KIT_MODELS)
	@iverilog $(ICARUS_FLAGS) -DGATE_LEVEL -o $(SEQ_BUILD)/bench_gates.vvp $(SEQ_BENCH) $(SEQ_BUILD)/dultra_seq.v $(KIT_MODELS)
	@vvp -n $(SEQ_BUILD)/bench_rtl.vvp > $(SEQ_BUILD)/bench_rtl.log
	@vvp -n $(SEQ_BUILD)/bench_gates.vvp > $(SEQ_BUILD)/bench_gates.log
	@total=0; \
	for netlist in rtl gates; do \
	  log=$(SEQ_BUILD)/bench_$$netlist.log; \
	  grep '^FAIL' $$log || true; \
	  count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $$log); \
	  if [ $$(printf '%s\n' "$$count" | grep -c .) -ne 1 ]; then \
	    echo "the $$netlist bench printed no verdict, see $$log" >&2; exit 1; \
	  fi; \
	  echo "$$netlist: $$count failures"; \
	  total=$$((total + count)); \
	done; \
	echo "failures = $$total"

flow:
	flow/run_flow.sh
