* refbuf_core as a schematic with its children, cut down for the model bench tests
.subckt refbuf_stage1 VDD VSS INP INN X1 VBN TRIM5
XM2 FB INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
XM5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM4C X1 VBPC FB VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtrim VDD VSS INP FB VBN TRIM5 refbuf_trim
.ends refbuf_stage1

.subckt refbuf_trim VDD VSS INP FB VBN TRIM5
XMA2 G INP OT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate on INP
XMA5 OT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR G RT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRT1 RT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XSB FB TRIM5 S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends refbuf_trim

.subckt refbuf_nuller VDD VSS X1 Z VBP
XM12 VZ VZ VA VA sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMZ X1 VZ Z VA sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends refbuf_nuller

.subckt refbuf_core VDD VSS INP INN OUT VBP VBN TRIM5
xstage1 VDD VSS INP INN X1 VBN TRIM5 refbuf_stage1
XM8 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=10 ad=3.625 as=4.35 pd=27.9 ps=33.48
xnuller VDD VSS X1 Z VBP refbuf_nuller
* Miller capacitor
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=42 l=43
Cwire_z Z OUT 2f
.ends refbuf_core
