* refbuf bias unit current
.param vin=1.2 cload=10p tramp=10u

* supply from a 1 us ramp, EN tied to VDD through a source
vdd VDD 0 pwl(0 0 1u {vdd})
ven EN_T VDD 0
ren EN_T EN 100

xbias VDD 0 VBP VBPF VBPC VBN VBNC EN refbuf_bias

* one VBP unit with its drain held at VBP, so it carries the diode's current at the diode's own VSD
eunit UNIT 0 VBP 0 1
xunit UNIT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
save i(eunit)
tran 20n 15u
set wr_singlescale
set wr_vecnames
wrdata bias.txt i(eunit)
.endc
.end
