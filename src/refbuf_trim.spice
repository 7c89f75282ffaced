* refbuf offset-trim DAC

.subckt refbuf_trim VDD VSS INP FA FB VBN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN

* reference amplifier, five transistors
* The pair runs at 0.6 uA a side. Its gates are small because the gate on INP draws charge
* through the bandgap's source resistance while RT catches up with an input step.
* Low-Vt PMOS mirror keeps the pair's drains above VIN - VT at 1.6 V, ss, -40 C.
XMA1 OD RT OT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; senses RT, diode side
XMA2 G INP OT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.84 um2 of gate on INP
XMA3 OD OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 G OD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5 OT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a quarter of a VBN unit, 1.2 uA

* pass device and its copy
* A PMOS, because an NMOS follower with its source at 1.3 V needs a gate above the
* 1.6 V supply. Copy and pass device differ in VSD by VIN - VGS(NG) at any supply.
XMP1 RT G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; moderate inversion, VSD,sat near 0.15 V
XMP2 NG G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; I_REF into the unit diode

* compensation of the reference loop at G, to VDD through a zero resistor
* A Miller capacitor to RT would pass its own current through MP2 into the units, so the
* DAC current would overshoot each step of VIN.
XCG G GC sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; about 0.66 pF, 200 ns after a step at ss_hot well inside 1%
XRG GC VDD VSS sky130_fd_pr__res_high_po w=0.35 l=12 ; about 12.6 kOhm, zero below the RT pole with RT's wiring

* power-down and the core's soft start, EN low: G is pulled up and the pass device is shut, because in
* power-down the OTA loses its tail with VBN and G would float; during the soft start the DAC current
* would outweigh the reduced tail
XPG G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its leakage moves I_REF by about 0.04% at ff_hot

* R_T, ten equal segments of res_high_po, the kind of R1 in the bias
XRT1 RT R1 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=33.5
XRT10 R9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=33.5

* unit diode, 32 units of W 1 um, L 4 um, so each unit carries I_REF / 32
* Every unit is its own device, as the layout draws it, so each takes its own mismatch draw.
XMD1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD15 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD16 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD17 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD18 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD19 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD20 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD21 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD22 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD23 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD24 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD25 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD26 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD27 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD28 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD29 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD30 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD31 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD32 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary groups of the same unit
XMS0_1 D0 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off filler unit beside the LSB unit, because 63 units cannot all pair up on shared drain strips
XMS0_F D0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1_1 D1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1_2 D1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2_1 D2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2_2 D2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2_3 D2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2_4 D2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_1 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_2 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_3 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_4 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_5 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_6 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_7 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3_8 D3 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_1 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_2 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_3 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_4 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_5 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_6 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_7 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_8 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_9 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_10 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_11 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_12 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_13 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_14 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_15 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4_16 D4 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit switches onto the sum node
XSW0 D0 TRIM0 S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1 D1 TRIM1 S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 D2 TRIM2 S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3 D3 TRIM3 S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4 D4 TRIM4 S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair: sign 0 sinks from FA and lowers VOUT, sign 1 sinks from FB
XSA FA SIGNB S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB FB TRIM5 S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sign inverter
XIN SIGNB TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XIP SIGNB TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends refbuf_trim
