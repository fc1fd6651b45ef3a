* DULTRA input hold capacitor

.subckt dultra_hold IN SEL_A SEL_B PRE VDD VSS

* junctions of a fingered device: 0.29 um of diffusion beyond each gate, drains between pairs
.func drain_area(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func source_area(w, nf) {(floor(nf/2) + 1)*w/nf*0.29}
.func drain_perim(w, nf) {floor((nf + 1)/2)*(2*w/nf + 0.58)}
.func source_perim(w, nf) {(floor(nf/2) + 1)*(2*w/nf + 0.58)}

* 20 pF from IN to HB stands in for the element whenever neither series switch is closed, so the
* loop keeps its phase margin through the cycle of a SEL change. It stays grounded through
* pre-charge, so it charges with IN there, and HB never moves when the switch opens or closes.

* hold = PRE or neither element selected
Xnor_sel_p1 nsel_mid SEL_A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xnor_sel_p2 none SEL_B nsel_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xnor_sel_n1 none SEL_A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xnor_sel_n2 none SEL_B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xnor_hold_p1 nhold_mid PRE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xnor_hold_p2 holdb none nhold_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xnor_hold_n1 holdb PRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xnor_hold_n2 holdb none VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}

* switch driver, for about 0.3 pF of gate
Xdrv_p hold holdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad={drain_area(6, 2)} as={source_area(6, 2)} pd={drain_perim(6, 2)} ps={source_perim(6, 2)}
Xdrv_n hold holdb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad={drain_area(3, 1)} as={source_area(3, 1)} pd={drain_perim(3, 1)} ps={source_perim(3, 1)}

* hold capacitor
* a PMOS in accumulation, gate on IN and well on HB, so IN sees only the well's junction to the
* substrate while HB floats; 1 um channels keep its series resistance near 1 Ohm
Xcap HB IN HB HB sky130_fd_pr__pfet_01v8 l=1 w=2500 nf=250 ad={drain_area(2500, 250)} as={source_area(2500, 250)} pd={drain_perim(2500, 250)} ps={source_perim(2500, 250)}
* about 3 Ohm at VGS of 1.62 V, so the capacitor acts up to about 1 GHz
Xsw HB hold VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=20 ad={drain_area(200, 20)} as={source_area(200, 20)} pd={drain_perim(200, 20)} ps={source_perim(200, 20)}
* keeps HB at VSS between holds; at about 40 kOhm its noise current into IN is 0.6 pA/rtHz
Xkeep HB VDD VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=0.42 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}

* estimated wire loads
Cw_hb HB VSS 100f
Cw_hold hold VSS 20f
.ends dultra_hold
