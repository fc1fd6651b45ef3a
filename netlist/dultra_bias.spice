* DULTRA bias: IBIAS mirrors, the filtered lines VBP, VBN and VSH, the cascode gates and bias_ok

.subckt dultra_bias IBIAS EN ON PRE VBP VBN VCP VCN VSH OK VDD VSS

* control inverters
XI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3 ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4 ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI5 PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6 PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRED follows PRE at once when it rises and a few ns late when it falls. The bypass switches
* open on PRE, the boost legs let go on PRED, so the glitch of the boost release stays behind
* the filter resistors.
XI7 PRED PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI8 PRED PREB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI9 PREDB PRED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI10 PREDB PRED VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode with its low-voltage cascode
* While EN is low the foot switch XMC2 opens and XMC1 holds IBIAS at VDD, so the chip's
* source stops. NG then floats up to VDD, which is harmless because every cascode gate is low.
XMC1 IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 0.24 V at 50 uA gives the L 1 mains 35 to 80 mV above their VDSAT, least at ff_hot
XRC IBIAS NG VSS sky130_fd_pr__res_high_po w=1.41 l=19
XMR1 NG IBIAS NX VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMR2 NX NG NS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=5.8 pd=31.74 ps=42.32

* cascode gates: NCON for the lines, NCPRE for the boost legs, NCEN for bias_ok
XMG1 IBIAS ON NCON VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2 IBIAS ONB NCON VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3 NCON ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4 IBIAS PRED NCPRE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5 IBIAS PREDB NCPRE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls the 1 pF of boost cascode gates down within the PRED delay
XMG6 NCPRE PREDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG7 IBIAS EN NCEN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG8 IBIAS ENB NCEN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG9 NCEN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP line: 70 uA into a diode at the density of the load and the bleed (1/10 of XM2)
* The NMOS branch has no room for a plain cascode at ss and 1.62 V, where PBR is near 0.45 V,
* hence the low-voltage cascode.
XMP1 PBR NCON PX1 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=6 ad=4.06 as=5.413 pd=29.74 ps=39.65
XMP2 PX1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMP3 PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* boost leg, ten times the diode and its current
XMP4 PBR PRED PBB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP5 PBB PBR VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.4 pd=846.4 ps=857
XMP6 PBR NCPRE PX2 VSS sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
XMP7 PX2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=1 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.9
* filter: 12 kOhm with 10 pF and the 7 pF of gate of the load and the bleed, about 200 ns
XRP PBR VBP VSS sky130_fd_pr__res_high_po w=1.41 l=51.3
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* bypass, a full gate because the line starts at VDD
XMP8 PBR PRE VBP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP9 PBR PREB VBP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* off rail
XMP10 PBR ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP11 VBP ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN line: 50 uA from PBR into a diode at the sink's density (1/36 of XM4)
XMN1 NBR PBR VDD VDD sky130_fd_pr__pfet_01v8 w=57 l=0.5 nf=12 ad=7.5 as=8.14 pd=62.4 ps=67.5
XMN2 NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* boost leg; its switches sit at the drains, so they do not change the leg's current
XMN3 NBR PREDB NBB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN4 NBB PBR VDD VDD sky130_fd_pr__pfet_01v8 w=570 l=0.5 nf=114 ad=82.65 as=84.1 pd=603.1 ps=613.7
XMN5 NBR PRED NBD VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN6 NBD NBR VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.35 nf=100 ad=72.5 as=73.95 pd=529 ps=539.6
* filter: 14 kOhm with 10 pF and the sink's 4 pF of gate, about 200 ns
XRN NBR VBN VSS sky130_fd_pr__res_high_po w=1.41 l=59.9
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XMN7 NBR PRE VBN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN8 NBR PREB VBN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN9 NBR ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN10 VBN ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCN line: the input cascode's gate
* 100 uA into a replica of XMC at its density, over 0.2 V in XRA, so M1's drain sits at 0.2 V.
* XCA holds the line against D1's swing, which reaches it through XMC's gate-drain capacitance
* and otherwise costs 4 dB of THD; 100 uA still charges it in about 20 ns.
XMA1 VCN PBR VDD VDD sky130_fd_pr__pfet_01v8 w=114 l=0.5 nf=23 ad=16.53 as=17.98 pd=120.6 ps=131.2
XMA2 VCN VCN NA VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRA NA VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.45
XCA VCN VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMA3 VCN ONB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCP line: the load cascode's gate
* 50 uA into a diode with about a sixth of XM2C's W/L per current, so its VSG exceeds XM2C's by
* near 1.5 overdrives and the load sits about that far below VDD, tracking its own VDSAT
XMA4 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMA5 VCP NCON AX1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMA6 AX1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMA7 VCP ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VSH line: the level shift
* XMS1 is M1 at 1/20 of its width and current, so G sits at M1's VGS. The pair XMS3, XMS4 drives
* SHR until Q equals G, so XMS11 sends VG/(Rs + RX) through Rs, three units of Rf, and RX, four
* units. XM5 in the core is three times XMS11 with its drain at the same level, so
* Ish Rf = VG - VX, and VO lands on VX = 4/7 VG, 0.36 to 0.41 V over the corners. VO is free
* of VDD and of the resistor corner, and a ratio of mirrors and resistors sets every term, so
* no small difference of large currents is amplified.
XMS1 G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.25 nf=3 ad=2.175 as=2.9 pd=15.87 ps=21.16
XMS2 G PBR VDD VDD sky130_fd_pr__pfet_01v8 w=114 l=0.5 nf=23 ad=16.53 as=17.98 pd=120.6 ps=131.2
* pair with its mirror; the tail and its pre-charge boost from NG, switched at the foot
* wide and short, so the tail keeps its room at the boosted current
XMS3 SHM Q ST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMS4 SHR G ST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMS5 SHM SHM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMS6 SHR SHM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMS7 ST NG SF1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMS8 SF1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS9 ST NG SF2 VSS sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XMS10 SF2 PRED VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* compensation: the dominant pole of the pair's loop, 60 degrees of margin at every corner with
* the next pole at Q
XCC SHR VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* pre-charge load: a diode at the density XMS11 has in operation, for the boosted tail
XMS18 SHB PREDB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMS19 SHR SHR SHB VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* XM5 at a third, with its drain at VG, as XM5's sits at VGS1
XMS11 Q SHR VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* filter: 20 kOhm with 5 pF, 100 ns, so a residual error at release decays within the settling
* cycles; XM5 adds only 0.035 uA of the input noise
XRS SHR VSH VSS sky130_fd_pr__res_high_po w=1.41 l=86.1
XCS VSH VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMS12 SHR PRE VSH VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMS13 SHR PREB VSH VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMS14 SHR ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS15 VSH ON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Rs: three units of Rf
XRS1 Q rs_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.4
XRS2 rs_1 rs_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.4
XRS3 rs_2 X VSS sky130_fd_pr__res_high_po w=1.41 l=4.4
* RX: four units of Rf
XRX1 X rx_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.4
XRX2 rx_1 rx_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.4
XRX3 rx_2 rx_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.4
XRX4 rx_3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.4

* bias_ok, live whenever EN is high
* OK = Q2 and not Q1. Q2 falls when a diode at the load's density cannot carry its share of
* IBIAS. Q1 rises when a load replica (XMK4) over a replica of D1's peak (the follower XMK5
* and 0.1 V in XRK) no longer leaves the sink XMK6 its room. OK rises near 1.42 V at tt and
* 1.52 V at ss_cold, with about 50 mV of hysteresis from XMK26/XMK27 and XMK13/XMK14.
XMK1 PK NCEN KX1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 KX1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMK3 PK PK VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.5 nf=1 ad=1.653 as=1.653 pd=11.98 ps=11.98
XMK4 S1 PK VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.5 nf=1 ad=1.653 as=1.653 pd=11.98 ps=11.98
XMK5 S1 S1 T1 T1 sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XRK T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
XMK6 T2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMK7 Q1 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMK8 Q1 PK VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.5 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
* about 0.3 uA, so Q1 reads bad when IBIAS is absent
XMK9A Q1 VSS KW1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK9B KW1 VSS KW2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK9C KW2 VSS KW3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK9D KW3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK26 KX5 PK VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.5 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMK27 Q1 OKI KX5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK10 Q2 PK VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.5 nf=1 ad=1.653 as=1.653 pd=11.98 ps=11.98
XMK11 Q2 NCEN KX2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMK12 KX2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMK13 Q2 OKB KX3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK14 KX3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds Q2 low when PK has no current to pull it up
XMK15 Q2 PK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OK logic
XMK16 Q2B Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK17 Q2B Q2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK18 OKI Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK19 OKI Q2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK20 KX4 Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK21 OKI Q2B KX4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK22 OKB OKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK23 OKB OKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A weak pull-down and XCK let OK fall only after about 20 ns. The switching of the boost
* cascode gates onto IBIAS at the start of pre-charge dips the reference for a few ns, which
* would otherwise reset the sequencer and restart the wake-up.
XMK24 OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCK OK VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMK25 OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dultra_bias
