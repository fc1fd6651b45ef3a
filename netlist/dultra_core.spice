* DULTRA core amplifier

.subckt dultra_core IN FB VO VBP VBN VCP VCN VSH ON VDD VSS

* junctions of a fingered device: 0.29 um of diffusion beyond each gate, drains between pairs
.func drain_area(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func source_area(w, nf) {(floor(nf/2) + 1)*w/nf*0.29}
.func drain_perim(w, nf) {floor((nf + 1)/2)*(2*w/nf + 0.58)}
.func source_perim(w, nf) {(floor(nf/2) + 1)*(2*w/nf + 0.58)}

* length of one Rf unit
.param rf_unit_length=4.4

* The kit bins its models by finger width, with an edge at 7 um. Every device that mirrors a bias
* line has fingers in the bin of its reference in dultra_bias, or the mirror ratios move by 15 %.

* input stage
* 2.0 mA at gm/Id near 14 gives gm1 about 28 mS; its drain is held by the cascode, so L 0.25 is
* kept for matching with the level-shift replica rather than for ro
XM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.25 nf=60 ad={drain_area(300, 60)} as={source_area(300, 60)} pd={drain_perim(300, 60)} ps={source_perim(300, 60)}
* cascode, gate at its own VGS plus 0.2 V, so M1 keeps about 0.1 V above its VDSAT; 5 um fingers
* as its replica XMA2
XMC D1 VCN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad={drain_area(200, 40)} as={source_area(200, 40)} pd={drain_perim(200, 40)} ps={source_perim(200, 40)}
* bleed: 1.3 of M1's 2.0 mA enters below the cascode, so the load carries only 0.7 mA and
* its VDSAT, gds and noise shrink; it shares the load's gate line, row and 20 um fingers
XMB N1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1520 l=0.5 nf=76 ad={drain_area(1520, 76)} as={source_area(1520, 76)} pd={drain_perim(1520, 76)} ps={source_perim(1520, 76)}

* cascoded load
* 0.7 mA with VDSAT near 0.12 V; the cascode gate holds its VSD near 0.16 V, 35 to 50 mV above it
XM2 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=40 ad={drain_area(800, 40)} as={source_area(800, 40)} pd={drain_perim(800, 40)} ps={source_perim(800, 40)}
* short and half as wide as the load, since its drain is most of D1's capacitance
XM2C D1 VCP P1 VDD sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=20 ad={drain_area(400, 20)} as={source_area(400, 20)} pd={drain_perim(400, 20)} ps={source_perim(400, 20)}

* follower in its own deep n-well, body on its source
* 600 um keeps VGS near 0.6 V at ss_cold, so D1 leaves the cascoded load its room at 1.62 V.
* 5 um fingers: with 20 um ones its second harmonic cost 2 dB of THD at ff_hot.
XM3 VDD D1 VO VO sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=120 ad={drain_area(600, 120)} as={source_area(600, 120)} pd={drain_perim(600, 120)} ps={source_perim(600, 120)}
* 1.5 to 1.7 mA with VDSAT near 0.07 V, so OUT can swing 0.2 V below VO; the current also keeps the
* follower's pole, loaded by Cf and the TGC input, near 1 GHz for phase margin
XM4 VO VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1800 l=0.35 nf=90 ad={drain_area(1800, 90)} as={source_area(1800, 90)} pd={drain_perim(1800, 90)} ps={source_perim(1800, 90)}

* feedback network
* Rf is one unit; the bias block builds its level-shift string from seven of them
XRF IN FB VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}
* 1.8 pF: the loop's second pole is the follower's, and Cf's zero near 75 MHz buys the phase
* margin at ff_hot while the Rf Cf pole stays above the band at ss_hot
XCF IN FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* level shift into IN
* 0.2 to 0.3 mA over the corners; L 0.5 and a VDSAT near 0.19 V keep its noise current low.
* Three times the bias block's XMS11, with its drain at the same level.
XM5 IN VSH VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=15 ad={drain_area(75, 15)} as={source_area(75, 15)} pd={drain_perim(75, 15)} ps={source_perim(75, 15)}

* sleep clamps
XM6 ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={drain_area(1.5, 1)} as={source_area(1.5, 1)} pd={drain_perim(1.5, 1)} ps={source_perim(1.5, 1)}
XM7 ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XM8 IN ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
* the smallest device, since its drain loads D1
XM9 D1 ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad={drain_area(1.5, 1)} as={source_area(1.5, 1)} pd={drain_perim(1.5, 1)} ps={source_perim(1.5, 1)}
XM10 VO ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

.ends dultra_core
