* refbuf_core without a net Z, for the model bench tests
.subckt refbuf_core VDD VSS INP INN OUT VBP VBPF VBPC VBN VBNC
X0 VSS x1 OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X1 zz xnuller_vz x1 xnuller_va sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X2 x1 xnuller_vz zz xnuller_va sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
X3 zz OUT sky130_fd_pr__cap_mim_m3_1 l=43 w=42
Cw0 OUT zz 3.2e-14
Cw1 OUT VSS 3.4e-14
Cw2 zz OUT 1.0e-15
.ends refbuf_core

* refbuf_bias
.subckt refbuf_bias VDD VSS VBP VBPF VBPC VBN VBNC
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends refbuf_bias
