* dultra_core as Magic extracts it, with few fingers
.subckt dultra_core IN FB VO VBP VBN VCP VCN VSH ON VDD VSS
X0 n1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X1 VSS IN n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X2 n1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=0.25
X3 d1 VCN n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X4 VDD VBP n1 VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X5 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X6 p1 VCP d1 VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.25
X7 VO d1 VDD VO sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.15
X8 VO VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X9 IN VSH VDD VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X10 d1 onb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X11 IN FB sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X12 FB IN VSS sky130_fd_pr__res_high_po_1p41 l=4.4
Cw0 FB IN 7.7e-14
Cw1 VSS d1 1.3e-14
Cw2 d1 n1 4.3e-14
Cw3 d1 p1 7.5e-14
Cw4 VDD p1 1.5e-13
Cw5 IN n1 1.2e-14
Cw6 VO FB 3.0e-15
Cw7 FB VSS 1.7e-14
Cw8 IN VDD 1.6e-14
Cw9 VO d1 3.5e-14
Cw10 n1 p1 4.9e-14
Cw11 VBP VDD 1.0e-13
.ends dultra_core

* dultra_oe
.subckt dultra_oe VO OUT OE VDD VSS
Xtg_n OUT oe_buf VO VSS sky130_fd_pr__nfet_01v8 l=0.15 w=224 nf=32
Xtg_p OUT oe_bar VO VDD sky130_fd_pr__pfet_01v8 l=0.15 w=28 nf=4
Xbuf_p oe_buf oe_bar VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8
Cw_out OUT VSS 30f
Cw_oe_bar oe_bar VSS 10f
.ends dultra_oe
