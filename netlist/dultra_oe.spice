* DULTRA output gate

.subckt dultra_oe VO OUT OE VDD VSS

* junctions of a fingered device: 0.29 um of diffusion beyond each gate, drains between pairs
.func drain_area(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func source_area(w, nf) {(floor(nf/2) + 1)*w/nf*0.29}
.func drain_perim(w, nf) {floor((nf + 1)/2)*(2*w/nf + 0.58)}
.func source_perim(w, nf) {(floor(nf/2) + 1)*(2*w/nf + 0.58)}

* transmission gate
* the NMOS carries OUT's 0.25 to 0.65 V swing, so 224 um keeps Ron near 20 Ohm at its top at ss, 85 C, 1.62 V
* and its change over the swing well below the THD budget
Xtg_n OUT oe_buf VO VSS sky130_fd_pr__nfet_01v8 l=0.15 w=224 nf=32 ad={drain_area(224, 32)} as={source_area(224, 32)} pd={drain_perim(224, 32)} ps={source_perim(224, 32)}
* helps only at the top of the swing, so kept small to spare VO its capacitance
Xtg_p OUT oe_bar VO VDD sky130_fd_pr__pfet_01v8 l=0.15 w=28 nf=4 ad={drain_area(28, 4)} as={source_area(28, 4)} pd={drain_perim(28, 4)} ps={source_perim(28, 4)}

* OUT pull-down while disabled
* about 1 kOhm empties the 3.2 pF load in a few ns
Xpd OUT oe_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad={drain_area(3, 1)} as={source_area(3, 1)} pd={drain_perim(3, 1)} ps={source_perim(3, 1)}

* OE inverter and buffer
Xinv_p oe_bar OE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
Xinv_n oe_bar OE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xbuf_p oe_buf oe_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad={drain_area(8, 1)} as={source_area(8, 1)} pd={drain_perim(8, 1)} ps={source_perim(8, 1)}
Xbuf_n oe_buf oe_bar VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

* estimated wire loads
Cw_out OUT VSS 30f
Cw_oe_buf oe_buf VSS 10f
Cw_oe_bar oe_bar VSS 10f
.ends dultra_oe
