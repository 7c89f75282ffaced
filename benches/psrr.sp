* refbuf supply rejection
.param vin=1.2 cload=10p tramp=10u trim=0
.include src/refbuf.spice

* unit ripple on the supply
vdd VDD 0 dc {vdd} ac 1

vsig SIG 0 {vin}
rsig SIG VIN 5k

* test bus off, load through 10 Ohm of line
.include benches/fixture.spice

.control
save v(vout)
ac dec 20 10 100meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(vout)
.endc
.end
