* stress bench test cells: one transistor of another voltage class
.subckt refbuf VDD VSS VIN VOUT EN
xleaf VDD VSS VIN MID EN leaf
xtop VDD VSS MID VOUT top
.ends refbuf

.subckt leaf VDD VSS IN OUT EN
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 OUT EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
X2 inner inner VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xr OUT inner VSS sky130_fd_pr__res_high_po_0p35 l=10
Cw0 OUT VSS 1e-15
xnest VDD VSS inner nest
.ends leaf

.subckt nest VDD VSS A
X0 A A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends nest

.subckt top VDD VSS IN OUT
X0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
X1 OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XC0 IN OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top
