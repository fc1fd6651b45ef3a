* DULTRA channel selector

.subckt dultra_sel ELEM_A ELEM_B IN SEL_A SEL_B PRE VDDG VDD VSS

* junctions of a fingered device: 0.29 um of diffusion beyond each gate, drains between pairs
.func drain_area(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func source_area(w, nf) {(floor(nf/2) + 1)*w/nf*0.29}
.func drain_perim(w, nf) {floor((nf + 1)/2)*(2*w/nf + 0.58)}
.func source_perim(w, nf) {(floor(nf/2) + 1)*(2*w/nf + 0.58)}

* series gate supply
* The closed series switch couples its gate onto IN, so the gate drivers take their supply through
* 10 kOhm and 40 pF, about 400 ns. The gate draws no DC, so VDDG sits at VDD.
XRG VDD VDDG VSS sky130_fd_pr__res_high_po w=1.41 l=42.7
XCG VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=140 l=140
* bypass while PRE, so a gate closing at the start of pre-charge charges at full speed
Xpreb_p preb PRE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xpreb_n preb PRE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xbypass VDDG preb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}

* element A switches
* 2352 um in 7 um fingers keeps Ron under 5 Ohm at 1.62 V with IN at its own level, up to
* 0.72 V at fs and 0 C, where the body effect leaves the switch little overdrive
Xser_a IN gser_a ELEM_A VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2352 nf=336 ad={drain_area(2352, 336)} as={source_area(2352, 336)} pd={drain_perim(2352, 336)} ps={source_perim(2352, 336)}
* about 20 Ohm grounds the 45 pF element in a few ns
Xshu_a ELEM_A gshu_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=84 nf=12 ad={drain_area(84, 12)} as={source_area(84, 12)} pd={drain_perim(84, 12)} ps={source_perim(84, 12)}

* element A select inverter, light load of one NOR input
Xinv_a_p selb_a SEL_A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xinv_a_n selb_a SEL_A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}

* series gate A is the NOR of selb_a and the sensed shunt gate
* a weak PMOS stack and a wider NMOS on the sensed input put the threshold low, so the shunt is off first
Xsnor_a_p1 sn_a_mid selb_a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xsnor_a_p2 snor_a gshu_a sn_a_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xsnor_a_n1 snor_a selb_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xsnor_a_n2 snor_a gshu_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}

* series gate A driver, first stage a tenth of the last
Xsdrv_a_p1 sdrv_a snor_a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad={drain_area(3, 1)} as={source_area(3, 1)} pd={drain_perim(3, 1)} ps={source_perim(3, 1)}
Xsdrv_a_n1 sdrv_a snor_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad={drain_area(1.5, 1)} as={source_area(1.5, 1)} pd={drain_perim(1.5, 1)} ps={source_perim(1.5, 1)}
* equal widths make the pull-up the weaker side, so the switch, whose gate is about 3.5 pF for 2352 um
* with its overlap, opens fast and closes more slowly
Xsdrv_a_p2 gser_a sdrv_a VDDG VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
Xsdrv_a_n2 gser_a sdrv_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}

* shunt gate A is the NOR of SEL_A and the sensed series gate
* the low threshold again, so the series gate is near ground before the shunt starts
Xhnor_a_p1 hn_a_mid SEL_A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhnor_a_p2 hnor_a gser_a hn_a_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhnor_a_n1 hnor_a SEL_A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhnor_a_n2 hnor_a gser_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}

* shunt gate A driver, minimum first stage
Xhdrv_a_p1 hdrv_a hnor_a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhdrv_a_n1 hdrv_a hnor_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
* a 1 um pull-up slows the shunt's turn-on to about 1.5 ns, while the 2 um pull-down stays fast
Xhdrv_a_p2 gshu_a hdrv_a VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhdrv_a_n2 gshu_a hdrv_a VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}

* element B, sized as element A
Xser_b IN gser_b ELEM_B VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2352 nf=336 ad={drain_area(2352, 336)} as={source_area(2352, 336)} pd={drain_perim(2352, 336)} ps={source_perim(2352, 336)}
Xshu_b ELEM_B gshu_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=84 nf=12 ad={drain_area(84, 12)} as={source_area(84, 12)} pd={drain_perim(84, 12)} ps={source_perim(84, 12)}

* element B select inverter
Xinv_b_p selb_b SEL_B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xinv_b_n selb_b SEL_B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}

* series gate B
Xsnor_b_p1 sn_b_mid selb_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xsnor_b_p2 snor_b gshu_b sn_b_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xsnor_b_n1 snor_b selb_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xsnor_b_n2 snor_b gshu_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xsdrv_b_p1 sdrv_b snor_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad={drain_area(3, 1)} as={source_area(3, 1)} pd={drain_perim(3, 1)} ps={source_perim(3, 1)}
Xsdrv_b_n1 sdrv_b snor_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad={drain_area(1.5, 1)} as={source_area(1.5, 1)} pd={drain_perim(1.5, 1)} ps={source_perim(1.5, 1)}
Xsdrv_b_p2 gser_b sdrv_b VDDG VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
Xsdrv_b_n2 gser_b sdrv_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}

* shunt gate B
Xhnor_b_p1 hn_b_mid SEL_B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhnor_b_p2 hnor_b gser_b hn_b_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhnor_b_n1 hnor_b SEL_B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhnor_b_n2 hnor_b gser_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
Xhdrv_b_p1 hdrv_b hnor_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhdrv_b_n1 hdrv_b hnor_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhdrv_b_p2 gshu_b hdrv_b VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
Xhdrv_b_n2 gshu_b hdrv_b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}

* estimated wire loads
Cw_elem_a ELEM_A VSS 80f
Cw_elem_b ELEM_B VSS 80f
Cw_in IN VSS 40f
Cw_gser_a gser_a VSS 60f
Cw_gser_b gser_b VSS 60f
Cw_gshu_a gshu_a VSS 10f
Cw_gshu_b gshu_b VSS 10f
Cw_vddg VDDG VSS 40f
.ends dultra_sel
