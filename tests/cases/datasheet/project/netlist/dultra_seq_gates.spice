* sequencer
.subckt dultra_seq CLK EN SEL READY VDD VSS
X1 CLK EN READY VSS VSS VDD VDD sky130_fd_sc_hd__and2_0
.ends dultra_seq
