* refbuf test bus

.subckt refbuf_atb VDD VSS OUT ATB ATB_VOUT ATB_IBIAS VBP EN

* output gate's controls: on only while ATB_VOUT and EN are both high, so a selected VOUT
* in power-down leaves the bus open instead of tying it to VSS through the OUT pull-down
* EN's device is the upper one of the stack, so the inner node is left between the rails when
* EN falls. As the lower one, it would leave that node under VSS for the whole power-down.
XM1E atb_vout_b EN nand_mid VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; NAND, EN input
XM1 nand_mid ATB_VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; NAND, two in series at twice the inverter's n width
XM2 atb_vout_b ATB_VOUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; NAND, drives the 10 um PMOS gate
XM2E atb_vout_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; NAND, EN input
XM1S atb_vout_on atb_vout_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; inverter back to the select, drives the NMOS gate
XM2S atb_vout_on atb_vout_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice the n width

* bias-tap control; with EN low VBP sits at VDD and the tap is off whatever ATB_IBIAS says
XM3 atb_ibias_b ATB_IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; minimum
XM4 atb_ibias_b ATB_IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice the n width

* output gate
* At 1.6 V, ss, -40 C a standard PMOS barely turns on with OUT at 1.1 V, so the PMOS is low Vt.
* L = 1 is kept because the low-Vt PMOS leaks microamps at 125 C near minimum length.
XM5 OUT atb_vout_b ATB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 3.5 kOhm worst case at ss, -40 C, drain shared on OUT
XM6 OUT atb_vout_on ATB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; helps at fast corners and low OUT, L = 0.5 for leakage

* bias current tap
* The switch sits in the source so the tap draws nothing while disabled and VBP only sees the tap's gate.
XM7 tap_source atb_ibias_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; under 2 mV drop at 5 uA, about 2% of tap current
XM8 tap_drain VBP tap_source VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one VBP unit

* dummies at both ends of the tap's row, off, kept by LVS because each shares a strip with XM8
XD1 tap_source VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD2 tap_drain VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tap held at VDD while it is off; otherwise both of its nodes float, and VBP's rise at the
* entry lifts them above VDD through XM8
XM11 tap_drain ATB_IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the node

* bias current gate
XM9 tap_drain ATB_IBIAS ATB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tens of mV at 7 uA, the tap stays saturated
XM10 tap_drain atb_ibias_b ATB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; for bus voltages near VDD

.ends refbuf_atb
