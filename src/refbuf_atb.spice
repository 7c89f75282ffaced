* refbuf test bus

.subckt refbuf_atb VDD VSS OUT ATB ATB_VOUT ATB_IBIAS VBP

* enable inverters
XM1 atb_vout_b ATB_VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum, drives 0.1 pF of gate
XM2 atb_vout_b ATB_VOUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice the n width for balanced edges
XM3 atb_ibias_b ATB_IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum
XM4 atb_ibias_b ATB_IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice the n width

* output gate
* At 1.6 V, ss, -40 C a standard PMOS barely turns on with OUT at 1.1 V, so the PMOS is low Vt.
* L = 1 is kept because the low-Vt PMOS leaks microamps at 125 C near minimum length.
XM5 OUT atb_vout_b ATB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 3.5 kOhm worst case at ss, -40 C, drain shared on OUT
XM6 OUT ATB_VOUT ATB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; helps at fast corners and low OUT, L = 0.5 for leakage

* bias current tap
* The switch sits in the source so the tap draws nothing while disabled and VBP only sees the tap's gate.
XM7 tap_source atb_ibias_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; under 2 mV drop at 5 uA, about 2% of tap current
XM8 tap_drain VBP tap_source VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one VBP unit

* bias current gate
XM9 tap_drain ATB_IBIAS ATB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tens of mV at 7 uA, the tap stays saturated
XM10 tap_drain atb_ibias_b ATB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; for bus voltages near VDD

* wire loads
Cwire_out OUT VSS 10f
Cwire_atb ATB VSS 30f
Cwire_vbp VBP VSS 10f
Cwire_tap tap_drain VSS 5f
.ends refbuf_atb
