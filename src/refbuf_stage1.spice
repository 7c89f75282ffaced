* refbuf first stage

.subckt refbuf_stage1 VDD VSS INP INN X1 VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FULL FULLB EN

* input pair, n-LVT so the tail keeps its headroom at VIN 1.1 V
* M2 takes INP and folds into the X1 side, M1 takes INN and folds into the diode side
* 40 um2 each for offset, near weak inversion for gm/Id about 20
XM1 FA INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM2 FB INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* tail, 6 units of VBN in unit fingers (30 uA)
* Two units run from the wake on; the other four join when the core's soft start ends (FULL high).
* At 10 uA the first stage slews at a third of ITAIL / CC, which M9's 200 uA can follow into 20 pF,
* so VOUT does not overshoot its wake.
XM5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5S TAIL VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XTS VBNS FULL VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; joins the four units to VBN; wide, because a kick on VBNS through their Cgd must die within the settling time at ss_cold
XTD VBNS FULLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds them off until then

* folding sources, 8 units of VBPF in unit fingers (40 uA); 0.3 V overdrive keeps gm near gm1, 108 um2 for offset
XM3 FA VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=3 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
XM4 FB VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=3 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* folding cascodes, low Vt: a standard-Vt PMOS needs VBPC below ground at 1.6 V, ss, -40 C
XM3C MD VBPC FA VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM4C X1 VBPC FB VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* wide-swing cascode mirror, 25 uA each, 40 um2 for offset
* wide cascodes keep VDS,sat small, since X1 = VGS8 is only about 0.6 V at ff_hot
XM6C MD VBNC MS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM7C X1 VBNC XS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM6 MS MD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM7 XS MD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* folding nodes to VDD in power-down
* With M3, M3C and M1 all off, FA and FB have no DC path, and M3's gate charge lifts them
* above VDD as VBPF rises. The pull-ups take that charge, and a wake starts from VDD, on the
* side where the folding nodes run.
XPFA FA EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 kOhm, holds FA within 50 mV of VDD at a 1 ns entry
XPFB FB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the same on FB, so the two sides load alike

* offset trim, sinking from one folding node
xtrim VDD VSS INP FA FB VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FULL refbuf_trim
.ends refbuf_stage1
