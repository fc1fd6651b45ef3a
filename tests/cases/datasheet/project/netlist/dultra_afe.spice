* front end
.subckt dultra_afe ELEM_A ELEM_B IBIAS OUT VDD VSS
Xsel ELEM_A ELEM_B IN VDD VSS dultra_sel
Xcore IN OUT VDD VSS dultra_core
Xbias IBIAS VDD VSS dultra_bias
.ends dultra_afe
