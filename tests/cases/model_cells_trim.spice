* refbuf_core as extracted with trim devices, cut down for the model bench tests
.subckt refbuf_core VDD VSS INP INN OUT VBP VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
X0 VSS x1 OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X1 z xnuller_vz x1 xnuller_va sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X2 x1 xnuller_vz z xnuller_va sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
X3 a_1200_840# VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 a_1210_900# a_1300_910# a_1200_840# VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X5 a_1210_900# a_1400_920# sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X6 z OUT sky130_fd_pr__cap_mim_m3_1 l=43 w=42
X7 a_1400_920# VSS VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
Cw0 OUT z 3.2e-14
Cw1 a_1210_900# a_1400_920# 5.0e-15
Cw2 OUT VSS 3.4e-14
.ends refbuf_core
