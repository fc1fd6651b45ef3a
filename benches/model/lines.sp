DULTRA model parameters: the bias lines' impedance in the front end and their own noise

.include benches/lib/cmut.spice
.include benches/lib/drivers.spice

* the core's gate loads on each line arrive as c_gate_<line>

* the front end wired as in dultra_afe, with its bias lines brought out
.subckt open_front ELEM_A ELEM_B IBIAS OUT VO EN BIAS_ON PRE SEL_A SEL_B OE VBP VBN VCP VCN VSH VDD VSS
Xsel ELEM_A ELEM_B IN SEL_A SEL_B PRE VDDG VDD VSS dultra_sel
Xhold IN SEL_A SEL_B PRE VDD VSS dultra_hold
Xcore IN VO VO VBP VBN VCP VCN VSH BIAS_ON VDD VSS dultra_core
Xbias IBIAS EN BIAS_ON PRE VBP VBN VCP VCN VSH BIAS_OK SW_OK VDDG VDD VSS dultra_bias
Xoe VO OUT OE VDD VSS dultra_oe
.ends open_front

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* one front end for each bias line, with a test current into that line
Xline_vbp line_vbp_elem_a line_vbp_elem_b line_vbp_ibias line_vbp_out line_vbp_vo en bias_on pre sel_a sel_b oe line_vbp line_vbp_vbn line_vbp_vcp line_vbp_vcn line_vbp_vsh vdd 0 open_front
Xline_vbp_elem_a line_vbp_elem_a cmut_element noisy=0
Xline_vbp_elem_b line_vbp_elem_b cmut_element noisy=0
Xline_vbp_ibias line_vbp_ibias vdd vref ibias_source
Xline_vbp_load line_vbp_out tgc_load
Iline_vbp 0 line_vbp dc 0 ac 1

Xline_vbn line_vbn_elem_a line_vbn_elem_b line_vbn_ibias line_vbn_out line_vbn_vo en bias_on pre sel_a sel_b oe line_vbn_vbp line_vbn line_vbn_vcp line_vbn_vcn line_vbn_vsh vdd 0 open_front
Xline_vbn_elem_a line_vbn_elem_a cmut_element noisy=0
Xline_vbn_elem_b line_vbn_elem_b cmut_element noisy=0
Xline_vbn_ibias line_vbn_ibias vdd vref ibias_source
Xline_vbn_load line_vbn_out tgc_load
Iline_vbn 0 line_vbn dc 0 ac 1

Xline_vcp line_vcp_elem_a line_vcp_elem_b line_vcp_ibias line_vcp_out line_vcp_vo en bias_on pre sel_a sel_b oe line_vcp_vbp line_vcp_vbn line_vcp line_vcp_vcn line_vcp_vsh vdd 0 open_front
Xline_vcp_elem_a line_vcp_elem_a cmut_element noisy=0
Xline_vcp_elem_b line_vcp_elem_b cmut_element noisy=0
Xline_vcp_ibias line_vcp_ibias vdd vref ibias_source
Xline_vcp_load line_vcp_out tgc_load
Iline_vcp 0 line_vcp dc 0 ac 1

Xline_vcn line_vcn_elem_a line_vcn_elem_b line_vcn_ibias line_vcn_out line_vcn_vo en bias_on pre sel_a sel_b oe line_vcn_vbp line_vcn_vbn line_vcn_vcp line_vcn line_vcn_vsh vdd 0 open_front
Xline_vcn_elem_a line_vcn_elem_a cmut_element noisy=0
Xline_vcn_elem_b line_vcn_elem_b cmut_element noisy=0
Xline_vcn_ibias line_vcn_ibias vdd vref ibias_source
Xline_vcn_load line_vcn_out tgc_load
Iline_vcn 0 line_vcn dc 0 ac 1

Xline_vsh line_vsh_elem_a line_vsh_elem_b line_vsh_ibias line_vsh_out line_vsh_vo en bias_on pre sel_a sel_b oe line_vsh_vbp line_vsh_vbn line_vsh_vcp line_vsh_vcn line_vsh vdd 0 open_front
Xline_vsh_elem_a line_vsh_elem_a cmut_element noisy=0
Xline_vsh_elem_b line_vsh_elem_b cmut_element noisy=0
Xline_vsh_ibias line_vsh_ibias vdd vref ibias_source
Xline_vsh_load line_vsh_out tgc_load
Iline_vsh 0 line_vsh dc 0 ac 1

* the bias alone, its lines loaded by the core's gates, for the lines' own noise
Xquiet_bias quiet_ibias en bias_on pre quiet_vbp quiet_vbn quiet_vcp quiet_vcn quiet_vsh quiet_ok quiet_sw_ok vdd vdd 0 dultra_bias
Xquiet_ibias quiet_ibias vdd vref ibias_source
Cquiet_vbp quiet_vbp vdd {c_gate_vbp}
Cquiet_vbn quiet_vbn 0 {c_gate_vbn}
Cquiet_vcp quiet_vcp vdd {c_gate_vcp}
Cquiet_vcn quiet_vcn 0 {c_gate_vcn}
Cquiet_vsh quiet_vsh vdd {c_gate_vsh}
Iquiet_vbp 0 quiet_vbp dc 0 ac 1
Iquiet_vbn 0 quiet_vbn dc 0 ac 1
Iquiet_vcp 0 quiet_vcp dc 0 ac 1
Iquiet_vcn 0 quiet_vcn dc 0 ac 1
Iquiet_vsh 0 quiet_vsh dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* impedances
ac dec 40 10k 2g
let vbp_real = real(v(line_vbp))
let vbp_imag = imag(v(line_vbp))
let vbn_real = real(v(line_vbn))
let vbn_imag = imag(v(line_vbn))
let vcp_real = real(v(line_vcp))
let vcp_imag = imag(v(line_vcp))
let vcn_real = real(v(line_vcn))
let vcn_imag = imag(v(line_vcn))
let vsh_real = real(v(line_vsh))
let vsh_imag = imag(v(line_vsh))
wrdata lines.txt vbp_real vbp_imag vbn_real vbn_imag vcp_real vcp_imag vcn_real vcn_imag vsh_real vsh_imag

* noise densities over the band
noise v(quiet_vbp) iquiet_vbp lin 36 17.5meg 52.5meg
setplot previous
let line_v = onoise_spectrum
wrdata noise_vbp.txt line_v
noise v(quiet_vbn) iquiet_vbn lin 36 17.5meg 52.5meg
setplot previous
let line_v = onoise_spectrum
wrdata noise_vbn.txt line_v
noise v(quiet_vcp) iquiet_vcp lin 36 17.5meg 52.5meg
setplot previous
let line_v = onoise_spectrum
wrdata noise_vcp.txt line_v
noise v(quiet_vcn) iquiet_vcn lin 36 17.5meg 52.5meg
setplot previous
let line_v = onoise_spectrum
wrdata noise_vcn.txt line_v
noise v(quiet_vsh) iquiet_vsh lin 36 17.5meg 52.5meg
setplot previous
let line_v = onoise_spectrum
wrdata noise_vsh.txt line_v
.endc
.end
