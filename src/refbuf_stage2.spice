* refbuf second stage

.subckt refbuf_stage2 VDD VSS X1 OUT VBP

* n-LVT common source, 200 uA, gm8 near 2 mS with VEFF above 0.1 V for the tracking law
* 2.5 um fingers, the same as the replica M13
XM8 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=10 ad=3.625 as=4.35 pd=27.9 ps=33.48

* load, 40 units of VBP in unit fingers (200 uA); VSD,sat under 0.2 V at ss_hot so VOUT can reach 1.3 V at 1.6 V
XM9 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
.ends refbuf_stage2
