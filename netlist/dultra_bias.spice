* DULTRA bias: IBIAS mirrors, the filtered lines VBP, VBN and VSH, the cascode gates and bias_ok

.subckt dultra_bias IBIAS EN ON PRE VBP VBN VCP VCN VSH OK SWOK VDDG VDD VSS

* junctions of a fingered device: 0.29 um of diffusion beyond each gate, drains between pairs
.func drain_area(w, nf) {floor((nf + 1)/2)*w/nf*0.29}
.func source_area(w, nf) {(floor(nf/2) + 1)*w/nf*0.29}
.func drain_perim(w, nf) {floor((nf + 1)/2)*(2*w/nf + 0.58)}
.func source_perim(w, nf) {(floor(nf/2) + 1)*(2*w/nf + 0.58)}

* length of one Rf unit, as in the core
.param rf_unit_length=4.4

* control inverters
XI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XI3 ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XI4 ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XI5 PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XI6 PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}

* PRED follows PRE at once when it rises and a few ns late when it falls. The bypass switches
* open on PRE, the boost legs let go on PRED, so the glitch of the boost release stays behind
* the filter resistors.
XI7 PRED PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XI8 PRED PREB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XI9 PREDB PRED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XI10 PREDB PRED VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}

* reference diode with its low-voltage cascode
* While EN is low the foot switch XMC2 opens and XMC1 holds IBIAS at VDD, so the chip's
* source stops. NG then floats up to VDD, which is harmless because every cascode gate is low.
XMC1 IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMC2 NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
* 0.24 V at 50 uA gives the L 1 mains 35 to 80 mV above their VDSAT, least at ff_hot
XRC IBIAS NG VSS sky130_fd_pr__res_high_po w=1.41 l=19
XMR1 NG IBIAS NX VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
XMR2 NX NG NS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad={drain_area(25, 5)} as={source_area(25, 5)} pd={drain_perim(25, 5)} ps={source_perim(25, 5)}

* cascode gates: NCON for the lines, NCPRE for the boost legs, NCEN for bias_ok
XMG1 IBIAS ON NCON VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMG2 IBIAS ONB NCON VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMG3 NCON ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMG4 IBIAS PRED NCPRE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMG5 IBIAS PREDB NCPRE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
* pulls the 1 pF of boost cascode gates down within the PRED delay
XMG6 NCPRE PREDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMG7 IBIAS EN NCEN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMG8 IBIAS ENB NCEN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMG9 NCEN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}

* VBP line: 70 uA into a diode at the density of the load and the bleed (1/10 of XM2)
* The NMOS branch has no room for a plain cascode at ss and 1.62 V, where PBR is near 0.45 V,
* hence the low-voltage cascode.
XMP1 PBR NCON PX1 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=6 ad={drain_area(28, 6)} as={source_area(28, 6)} pd={drain_perim(28, 6)} ps={source_perim(28, 6)}
XMP2 PX1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=1 nf=7 ad={drain_area(35, 7)} as={source_area(35, 7)} pd={drain_perim(35, 7)} ps={source_perim(35, 7)}
XMP3 PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad={drain_area(80, 4)} as={source_area(80, 4)} pd={drain_perim(80, 4)} ps={source_perim(80, 4)}
* boost leg, ten times the diode and its current
XMP4 PBR PRED PBB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
XMP5 PBB PBR VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=40 ad={drain_area(800, 40)} as={source_area(800, 40)} pd={drain_perim(800, 40)} ps={source_perim(800, 40)}
XMP6 PBR NCPRE PX2 VSS sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=56 ad={drain_area(280, 56)} as={source_area(280, 56)} pd={drain_perim(280, 56)} ps={source_perim(280, 56)}
XMP7 PX2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=1 nf=70 ad={drain_area(350, 70)} as={source_area(350, 70)} pd={drain_perim(350, 70)} ps={source_perim(350, 70)}
* filter: 5.4 kOhm with 30 pF and the 7 pF of gate of the load and the bleed, about 200 ns.
* The bleed's gate-drain capacitance pulls the line off VDD by its share of the line's
* capacitance, and the load and the bleed turn that into current, so most of the line's
* capacitance sits in XCP to VDD. The boost must pull all of it down during pre-charge, and
* 40 pF held PBR and the level shift back until READY rose 10 ns before settling at ss_cold.
XRP PBR VBP VSS sky130_fd_pr__res_high_po w=1.41 l=23.1
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=120 l=120
* bypass, a full gate because the line starts at VDD
XMP8 PBR PRE VBP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMP9 PBR PREB VBP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
* off rail
XMP10 PBR ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMP11 VBP ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

* VBN line: about 58 uA into a diode at the sink's density (1/36 of XM4)
* The follower's current sets most of the distortion, so it is mirrored from SHR, whose VG / 7 Rf does
* not follow IBIAS, rather than from PBR. IBIAS at 40 uA would otherwise cost 4.7 dB of THD at ff_hot.
* 5 um fingers as XMS11.
XMN1 NBR SHR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
XMN2 NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.35 nf=2 ad={drain_area(50, 2)} as={source_area(50, 2)} pd={drain_perim(50, 2)} ps={source_perim(50, 2)}
* boost leg; its switches sit at the drains, so they do not change the leg's current
XMN3 NBR PREDB NBB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
XMN4 NBB PBR VDD VDD sky130_fd_pr__pfet_01v8 w=570 l=0.5 nf=30 ad={drain_area(570, 30)} as={source_area(570, 30)} pd={drain_perim(570, 30)} ps={source_perim(570, 30)}
XMN5 NBR PRED NBD VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
XMN6 NBD NBR VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.35 nf=25 ad={drain_area(500, 25)} as={source_area(500, 25)} pd={drain_perim(500, 25)} ps={source_perim(500, 25)}
* filter: 14 kOhm with 10 pF and the sink's 4 pF of gate, about 200 ns
XRN NBR VBN VSS sky130_fd_pr__res_high_po w=1.41 l=59.9
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XMN7 NBR PRE VBN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMN8 NBR PREB VBN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMN9 NBR ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMN10 VBN ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

* VCN line: the input cascode's gate
* 100 uA into a replica of XMC at its density, over 0.2 V in XRA, so M1's drain sits at 0.2 V.
* XMA1's current follows the ripple of PBR, so the replica's level moves with VDD by some
* 90 mV/V. The line is taken from it through 20 kOhm with 6 pF to VSS, 120 ns, bypassed while PRE.
* XCA also holds the line against D1's swing, which reaches it through XMC's gate-drain
* capacitance and otherwise costs 4 dB of THD.
XMA1 CNR PBR VDD VDD sky130_fd_pr__pfet_01v8 w=114 l=0.5 nf=6 ad={drain_area(114, 6)} as={source_area(114, 6)} pd={drain_perim(114, 6)} ps={source_perim(114, 6)}
XMA2 CNR CNR NA VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XRA NA VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.45
XRCN CNR VCN VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XCA VCN VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XMA8 CNR PRE VCN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMA9 CNR PREB VCN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMA3 VCN ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

* VCP line: the load cascode's gate
* 50 uA into a diode with about a sixth of XM2C's W/L per current, so its VSG exceeds XM2C's by
* near 1.5 overdrives and the load sits about that far below VDD, tracking its own VDSAT
XMA4 CPR CPR VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 nf=1 ad={drain_area(4.5, 1)} as={source_area(4.5, 1)} pd={drain_perim(4.5, 1)} ps={source_perim(4.5, 1)}
XMA5 CPR NCON AX1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
XMA6 AX1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad={drain_area(25, 5)} as={source_area(25, 5)} pd={drain_perim(25, 5)} ps={source_perim(25, 5)}
* filter: 20 kOhm with 5 pF to VDD, 100 ns, bypassed while PRE. D1's swing reaches the
* diode through XM2C's gate-drain capacitance, and the diode alone lets the line lag VDD.
XRCP CPR VCP VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
XCCP VCP VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMA10 CPR PRE VCP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMA11 CPR PREB VCP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMA7 VCP ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

* VSH line: the level shift
* XMS1 is M1 at 1/20 of its width and current, so G sits at M1's VGS. The pair XMS3, XMS4 drives
* SHR until Q equals G, so XMS11 sends VG/(Rs + RX) through Rs, three units of Rf, and RX, four
* units. XM5 in the core is three times XMS11 with its drain at the same level, so
* Ish Rf = VG - VX, and VO lands on VX = 4/7 VG, 0.36 to 0.41 V over the corners. VO is free
* of VDD and of the resistor corner, and a ratio of mirrors and resistors sets every term, so
* no small difference of large currents is amplified.
XMS1 G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=3 ad={drain_area(15, 3)} as={source_area(15, 3)} pd={drain_perim(15, 3)} ps={source_perim(15, 3)}
XMS2 G PBR VDD VDD sky130_fd_pr__pfet_01v8 w=114 l=0.5 nf=6 ad={drain_area(114, 6)} as={source_area(114, 6)} pd={drain_perim(114, 6)} ps={source_perim(114, 6)}
* pair with its mirror; the tail and its pre-charge boost from NG, switched at the foot
* wide and short, so the tail keeps its room at the boosted current
XMS3 SHM Q ST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad={drain_area(40, 8)} as={source_area(40, 8)} pd={drain_perim(40, 8)} ps={source_perim(40, 8)}
XMS4 SHR G ST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad={drain_area(40, 8)} as={source_area(40, 8)} pd={drain_perim(40, 8)} ps={source_perim(40, 8)}
XMS5 SHM SHM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMS6 SHR SHM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMS7 ST NG SF1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMS8 SF1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMS9 ST NG SF2 VSS sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad={drain_area(200, 40)} as={source_area(200, 40)} pd={drain_perim(200, 40)} ps={source_perim(200, 40)}
XMS10 SF2 PRED VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad={drain_area(40, 8)} as={source_area(40, 8)} pd={drain_perim(40, 8)} ps={source_perim(40, 8)}
* compensation: the dominant pole of the pair's loop, 60 degrees of margin at every corner with
* the next pole at Q
XCC SHR VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* pre-charge load: a diode at the density XMS11 has in operation, for the boosted tail
XMS18 SHB PREDB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad={drain_area(40, 8)} as={source_area(40, 8)} pd={drain_perim(40, 8)} ps={source_perim(40, 8)}
XMS19 SHR SHR SHB VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad={drain_area(60, 12)} as={source_area(60, 12)} pd={drain_perim(60, 12)} ps={source_perim(60, 12)}
* XM5 at a third, with its drain at VG, as XM5's sits at VGS1
XMS11 Q SHR VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad={drain_area(25, 5)} as={source_area(25, 5)} pd={drain_perim(25, 5)} ps={source_perim(25, 5)}
* filter: 20 kOhm with 5 pF, 100 ns, so a residual error at release decays within the settling
* cycles; XM5 adds only 0.035 uA of the input noise
XRS SHR VSH VSS sky130_fd_pr__res_high_po w=1.41 l=86.1
XCS VSH VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMS12 SHR PRE VSH VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perim(10, 2)} ps={source_perim(10, 2)}
XMS13 SHR PREB VSH VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad={drain_area(20, 4)} as={source_area(20, 4)} pd={drain_perim(20, 4)} ps={source_perim(20, 4)}
XMS14 SHR ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMS15 VSH ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

* Rs: three units of Rf
XRS1 Q rs_1 VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}
XRS2 rs_1 rs_2 VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}
XRS3 rs_2 X VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}
* RX: four units of Rf
XRX1 X rx_1 VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}
XRX2 rx_1 rx_2 VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}
XRX3 rx_2 rx_3 VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}
XRX4 rx_3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l={rf_unit_length}

* bias_ok, live whenever EN is high
* OK = Q2 and Q3 and not Q1. Q2 falls when a diode at the load's density cannot carry its share
* of IBIAS. Q1 rises when a load replica (XMK4) over a replica of D1's peak (the follower XMK5
* and 0.1 V in XRK) no longer leaves the sink XMK6 its room. Q3 falls when a replica of the
* series switch, its gate on VDD like the switch's, no longer sinks its test current within the
* drop across XRK2, which happens once the switch's Ron is above about 10 to 12 Ohm. Q3 sets
* where OK rises: 1.45 V at tt, 1.55 V at ss_cold, 1.45 V at ss_hot and 1.34 V at ff_hot. OK
* falls where Q1 rises, 60 to 135 mV lower, with the hysteresis of XMK10/XMK11 and XMK15/XMK16.
XMK1 PK NCEN KX1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMK2 KX1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad={drain_area(5, 1)} as={source_area(5, 1)} pd={drain_perim(5, 1)} ps={source_perim(5, 1)}
XMK3 PK PK VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.5 nf=1 ad={drain_area(5.7, 1)} as={source_area(5.7, 1)} pd={drain_perim(5.7, 1)} ps={source_perim(5.7, 1)}
XMK4 S1 PK VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.5 nf=1 ad={drain_area(5.7, 1)} as={source_area(5.7, 1)} pd={drain_perim(5.7, 1)} ps={source_perim(5.7, 1)}
XMK5 S1 S1 T1 T1 sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad={drain_area(1.4, 1)} as={source_area(1.4, 1)} pd={drain_perim(1.4, 1)} ps={source_perim(1.4, 1)}
XRK T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
XMK6 T2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad={drain_area(3.5, 1)} as={source_area(3.5, 1)} pd={drain_perim(3.5, 1)} ps={source_perim(3.5, 1)}
XMK7 Q1 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad={drain_area(8, 2)} as={source_area(8, 2)} pd={drain_perim(8, 2)} ps={source_perim(8, 2)}
XMK8 Q1 PK VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.5 nf=1 ad={drain_area(1.9, 1)} as={source_area(1.9, 1)} pd={drain_perim(1.9, 1)} ps={source_perim(1.9, 1)}
* about 0.3 uA, so Q1 reads bad when IBIAS is absent
XMK9A Q1 VSS KW1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XMK9B KW1 VSS KW2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XMK9C KW2 VSS KW3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XMK9D KW3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XMK10 KX5 PK VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.5 nf=1 ad={drain_area(1.9, 1)} as={source_area(1.9, 1)} pd={drain_perim(1.9, 1)} ps={source_perim(1.9, 1)}
XMK11 Q1 OKI KX5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XMK12 Q2 PK VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.5 nf=1 ad={drain_area(5.7, 1)} as={source_area(5.7, 1)} pd={drain_perim(5.7, 1)} ps={source_perim(5.7, 1)}
XMK13 Q2 NCEN KX2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad={drain_area(2.8, 1)} as={source_area(2.8, 1)} pd={drain_perim(2.8, 1)} ps={source_perim(2.8, 1)}
XMK14 KX2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad={drain_area(3.5, 1)} as={source_area(3.5, 1)} pd={drain_perim(3.5, 1)} ps={source_perim(3.5, 1)}
XMK15 Q2 OKB KX3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XMK16 KX3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
* holds Q2 low when PK has no current to pull it up
XMK17 Q2 PK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}

* switch replica: one 7 um finger of the series switch, its gate on VDDG as the switch's, over one
* 5 um finger of M1 for IN
* XMK30 runs below M1's density, so KIN sits some 30 mV under IN. XMK31 adds 19.3 uA to the 5 uA
* test current, which makes up for that and puts the trip near 7 Ohm of the real switch with VDD
* sagged, so that the replica's mismatch (about 1 Ohm sigma) stays under 10 Ohm. The test stays live
* while the macro receives, so its own hysteresis is only the 1 uA of XMK32 while Q3 is low.
XMK28 KSW PK VDD VDD sky130_fd_pr__pfet_01v8 w=2.85 l=0.5 nf=1 ad={drain_area(2.85, 1)} as={source_area(2.85, 1)} pd={drain_perim(2.85, 1)} ps={source_perim(2.85, 1)}
XMK29 KSW VDDG KIN VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad={drain_area(7, 1)} as={source_area(7, 1)} pd={drain_perim(7, 1)} ps={source_perim(7, 1)}
XMK30 KIN KIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad={drain_area(5, 1)} as={source_area(5, 1)} pd={drain_perim(5, 1)} ps={source_perim(5, 1)}
XMK31 KSW PK VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.5 nf=1 ad={drain_area(11, 1)} as={source_area(11, 1)} pd={drain_perim(11, 1)} ps={source_perim(11, 1)}
XMK48 KX6 PK VDD VDD sky130_fd_pr__pfet_01v8 w=0.57 l=0.5 nf=1 ad={drain_area(0.57, 1)} as={source_area(0.57, 1)} pd={drain_perim(0.57, 1)} ps={source_perim(0.57, 1)}
XMK32 KSW Q3 KX6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
* reference: 5 uA over about 15 kOhm, 60 to 80 mV over the corners. The replica is judged at
* this small drop, where its current follows the switch's Ron, rather than in saturation, where
* drain-induced barrier lowering differs between ss and ff by some 40 mV of VDD.
XMK33 KREF PK VDD VDD sky130_fd_pr__pfet_01v8 w=2.85 l=0.5 nf=1 ad={drain_area(2.85, 1)} as={source_area(2.85, 1)} pd={drain_perim(2.85, 1)} ps={source_perim(2.85, 1)}
XRK2 KREF KIN VSS sky130_fd_pr__res_high_po w=1.41 l=53
* comparator: lvt pair, since both inputs sit at IN's level; 2 uA tail
XMK34 KD KREF KT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMK35 Q3 KSW KT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMK36 KD KD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK37 Q3 KD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK38 KT NCEN KX7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK39 KX7 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}

* OK logic; Q2B is NAND(Q2, Q3 or OKI)
* Q3 only gates OK's rise. Once OK is up, a failing switch test drops READY through SWOK and leaves
* the sequencer running, so OE stays high through a sag.
XMK18 Q2B Q2 KX8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK40 KX8 Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK49 KX8 OKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK19 Q2B Q2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMK41 KX10 Q3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMK50 Q2B OKI KX10 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMK20 OKI Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK21 OKI Q2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK22 KX4 Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMK23 OKI Q2B KX4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}
XMK24 OKB OKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK25 OKB OKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
* A weak pull-down and XCK let OK fall only after about 20 ns. The switching of the boost
* cascode gates onto IBIAS at the start of pre-charge dips the reference for a few ns, which
* would otherwise reset the sequencer and restart the wake-up.
XMK26 OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={drain_area(0.42, 1)} as={source_area(0.42, 1)} pd={drain_perim(0.42, 1)} ps={source_perim(0.42, 1)}
XCK OK VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMK27 OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={drain_area(4, 1)} as={source_area(4, 1)} pd={drain_perim(4, 1)} ps={source_perim(4, 1)}

* switch test out, live while EN is high; the NAND keeps a floating Q3 from drawing current asleep
XMK42 Q3B Q3 KX9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK46 KX9 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK47 Q3B EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMK43 Q3B Q3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}
XMK44 SWOK Q3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perim(1, 1)} ps={source_perim(1, 1)}
XMK45 SWOK Q3B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perim(2, 1)} ps={source_perim(2, 1)}

.ends dultra_bias
