* macro
.include dultra_afe.spice
.include dultra_seq_gates.spice
.subckt dultra ELEM_A ELEM_B IBIAS CLK EN SEL OUT READY VDD VSS
Xafe ELEM_A ELEM_B IBIAS OUT VDD VSS dultra_afe
Xseq CLK EN SEL READY VDD VSS dultra_seq
.ends dultra
