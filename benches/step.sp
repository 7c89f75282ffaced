* refbuf step response
.param vin=1.2 cload=10p tramp=10u trim=0
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

* 100 mV steps up at 8 us and down at 10 us, 1 ns edges, through 5 kOhm
vsig SIG 0 pwl(0 1.1 8u 1.1 8.001u 1.2 10u 1.2 10.001u 1.1)
rsig SIG VIN 5k

* test bus off, load through 10 Ohm of line
.include benches/fixture.spice

.control
save v(vout) v(xdut.vbp)
tran 1n 12u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout) v(xdut.vbp)
.endc
.end
