* refbuf nulling resistor and replica

.subckt refbuf_nuller VDD VSS X1 Z VBP

* replica current I9/10, 4 units of VBP in unit fingers
XM11 VZ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* replica of M8 at 1/10: one of its fingers, so VA follows VGS8 = V(X1)
XM13 VA VA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* M12 and MZ share one isolated p-well (deep n-well pocket) tied to VA, so neither sees body effect
* and VEFF,Z = VEFF,12; W/L 6 keeps VEFF near 0.15 V, above 2 ITAIL RZ while the tail steers,
* and low enough for the stack to fit at 1.6 V
XM12 VZ VZ VA VA sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MOS capacitor on VZ, which sits near VSS in power-down, so M11's gate, falling 1 V at the wake,
* cannot pull VZ below VSS. The PMOS is inverted there, so its whole 130 fF counts.
XCZ VDD VZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode nulling device at VDS 0; RZ gm8 = (50/12) sqrt(6/5) = 4.6 puts the zero near 2 wu
XMZ X1 VZ Z VA sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends refbuf_nuller
