* refbuf amplifier core

.subckt refbuf_core VDD VSS INP INN OUT VBP VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xstage1 VDD VSS INP INN X1 VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf_stage1
xstage2 VDD VSS X1 OUT VBP refbuf_stage2
xnuller VDD VSS X1 Z VBP refbuf_nuller

* Miller capacitor, 42 x 43 um MIM (3.6 pF): wu = gm1/CC near 14 MHz at tt
* bottom plate (c1, metal 3) on OUT, where its substrate capacitance does no harm
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=42 l=43
.ends refbuf_core
