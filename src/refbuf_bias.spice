* refbuf bias

.subckt refbuf_bias VDD VSS VBP VBPF VBPC VBN VBNC EN

* constant-gm core
* The MN2 side runs at two unit currents, so VBP recovers fast from M9's kick, and MN1
* and MN2 sit at L 1 um, so GATE carries little gate area and its pole stays fast too.
XMP1 GATE VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one VBP unit
XMP2A VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; VBP diode, first unit
XMP2B VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; VBP diode, second unit
XMN1 GATE GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; moderate inversion, gm/Id near 20 like the input pair
XMN2 VBP GATE RTOP VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; K = 4 at twice MN1's current, about 54 mV across R1
XR1A RTOP R1A VSS sky130_fd_pr__res_high_po w=1.41 l=6.84 ; three equal segments, 5.45 kohm, IU = 4.93 uA at tt
XR1B R1A R1B VSS sky130_fd_pr__res_high_po w=1.41 l=6.84
XR1C R1B VSS VSS sky130_fd_pr__res_high_po w=1.41 l=6.84

* VBN line
XMP3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one VBP unit
XMN3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VBN unit diode

* VBPF line
* The sink is a copy of MN1 because VBPF sits only 0.24 V above VSS at ss_cold.
XMP4 VBPF VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; VBPF unit diode, 0.3 V overdrive
XMN4 VBPF GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; copy of MN1

* VBPC line
* The low-Vt diode cancels the cascode threshold, and its small W/L leaves
* the folding sources about 0.1 V beyond their VSD,sat.
XMP5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; wide-swing diode
XMN5 VBPC GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; copy of MN1

* VBNC line
XMP6 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one VBP unit
XMN6 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide-swing diode, mirror VDS about VDS,sat + 0.1 V

* start-up
* MS3 pulls VBP into GATE while the core is off. Once GATE rises, MS2 holds
* SENSE low and MS3 is off with its gate below both of its terminals.
* MS1's gate sits on VSS rather than on a bias line, because its 8 um2 gate would couple that
* line below VSS as SENSE falls at the wake.
XMS1 SENSE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA into MS2 when running
XMS2 SENSE GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2 uA when running, beats MS1
XMS3 VBP SENSE SM VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up switch
XMS4 SM EN GATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens MS3's path in power-down; L 0.5 for leakage

* power-down, EN low
* Every path from VDD to VSS holds an off device: the lines sit at their off rails, so MP1
* to MP6 and MN1 to MN6 are off, and MS4 breaks MS3's path from VBP to GATE. SENSE stays high
* through power-down, so no switch releases it at the wake, and MS3 kicks GATE as soon as MS4
* closes.
* The switches sit at VGS = 0 while EN is high; none of them is on a signal line.
XPI ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; inverter, twice the n width
XNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, drives three small gates
XPD1 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VBP to VDD, charges 2 pF of core gate within 0.1 us
XPD2 VBPF EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VBPF to VDD, the same load
XPD3 VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBPC to VDD, cascode gates only
* XND1 is long, so GATE falls over about 0.1 us at the entry. A fall within a nanosecond would
* leave MS2's channel charge on SENSE and drive it below VSS.
XND1 GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; GATE to VSS, so MN1 to MN5 stay off
XND2 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBN to VSS, tails off
XND3 VBNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBNC to VSS, mirror cascodes off

.ends refbuf_bias
