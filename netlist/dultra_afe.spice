* DULTRA analog front end: selector, hold capacitor, core amplifier, bias and output gate

.subckt dultra_afe ELEM_A ELEM_B IBIAS OUT VO FB EN BIAS_ON PRE SEL_A SEL_B OE BIAS_OK SW_OK VDD VSS
Xsel ELEM_A ELEM_B IN SEL_A SEL_B PRE VDDG VDD VSS dultra_sel
Xhold IN SEL_A SEL_B PRE VDD VSS dultra_hold
Xcore IN FB VO VBP VBN VCP VCN VSH BIAS_ON VDD VSS dultra_core
Xbias IBIAS EN BIAS_ON PRE VBP VBN VCP VCN VSH BIAS_OK SW_OK VDDG VDD VSS dultra_bias
Xoe VO OUT OE VDD VSS dultra_oe

* routing between the leaves
Cw_in IN VSS 60f
Cw_vo VO VSS 40f
Cw_vbp VBP VSS 30f
Cw_vbn VBN VSS 30f
Cw_vsh VSH VSS 30f
Cw_vcp VCP VSS 30f
Cw_vcn VCN VSS 30f
.ends dultra_afe
