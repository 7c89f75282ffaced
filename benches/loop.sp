* refbuf loop gain
.param vin=1.2 cload=10p tramp=10u trim=0 atb_vout=0

vdd VDD 0 {vdd}
vsig SIG 0 {vin}
rsig SIG VIN 5k

* test bus controls, bus load
vatbv ATBV 0 {atb_vout*vdd}
ratbv ATBV ATB_VOUT 100
vatbi ATBI 0 0
ratbi ATBI ATB_IBIAS 100
cbus ATB 0 20p
rbus ATB 0 10meg

* EN tied to VDD through a source, so the buffer runs as specified
ven EN_T VDD 0
ren EN_T EN 100

* trim pins
.include benches/trim_pins.spice

* cells wired as in refbuf, with the loop broken at INN for AC only
xbias VDD 0 VBP VBPF VBPC VBN VBNC EN refbuf_bias
xcore VDD 0 VIN INN VOUT VBP VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN refbuf_core
xatb VDD 0 VOUT ATB ATB_VOUT ATB_IBIAS VBP EN refbuf_atb
lbreak VOUT INN 1T
cbreak INN INJECT 1T
vinject INJECT 0 dc 0 ac 1

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

.control
save v(vout) v(inn)
op
ac dec 40 1 1g
let loopgain = -v(vout)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loopgain
.endc
.end
