* DULTRA receive preamplifier macro: analog front end and its sequencer
.include dultra_afe.spice
.include ../build/seq/dultra_seq.spice

.subckt dultra ELEM_A ELEM_B IBIAS CLK EN SEL OUT READY VDD VSS
Xafe ELEM_A ELEM_B IBIAS OUT VO VO EN BIAS_ON PRE SEL_A SEL_B OE BIAS_OK SW_OK VDD VSS dultra_afe
Xseq CLK EN SEL BIAS_OK SW_OK BIAS_ON PRE SEL_A SEL_B OE READY VDD VSS dultra_seq

* control routing from the sequencer to the analog leaves
Cw_bias_on BIAS_ON VSS 20f
Cw_pre PRE VSS 20f
Cw_sel_a SEL_A VSS 20f
Cw_sel_b SEL_B VSS 20f
Cw_oe OE VSS 20f
.ends dultra
