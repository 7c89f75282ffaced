* refbuf amplifier core

.subckt refbuf_core VDD VSS INP INN OUT VBP VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN
xstage1 VDD VSS INP INN X1 VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FULL FULLB EN refbuf_stage1
xstage2 VDD VSS X1 OUT VBP refbuf_stage2
xnuller VDD VSS X1 Z VBP refbuf_nuller

* Miller capacitor, 42 x 43 um MIM (3.6 pF): wu = gm1/CC near 14 MHz at tt
* bottom plate (c1, metal 3) on OUT, where its substrate capacitance does no harm
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=42 l=43

* power-down, EN low: the bias lines sit at their off rails, so every branch of the core is off
XPEI ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; inverter, twice the n width
XNEI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum
XNO OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 3 kOhm at ss_cold, 20 pF down within 1 us; L 0.5 for leakage on OUT
* X1 pulled to VDD: without it X1 has no DC path, and OUT's fall couples X1 and Z below
* ground through CC; with it M8 helps hold OUT low, and every wake starts from one state.
XPX X1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, VT near 1 V keeps it shut while running

* soft start: after a wake the first stage runs on a third of its tail, and the trim DAC stays off,
* until SS crosses the first inverter's threshold and FULL rises. SS is charged from VBPF, the last
* bias line to wake, so the delay counts from the moment the first stage can slew; it stops drawing
* current once SS reaches VDD, and is reset in power-down.
XPT SS VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; well under 1 uA, about 1.5 us to the threshold
XCT VSS SS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; MOS capacitor to VSS, so a supply ramp does not carry SS up with it
XNT SS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset in power-down
XPS1 FULLB SS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, as SS crosses slowly
XNS1 FULLB SS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, as SS crosses slowly
XPS2 FULL FULLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 ; drives the tail switches and the trim's enable
XNS2 FULL FULLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends refbuf_core
