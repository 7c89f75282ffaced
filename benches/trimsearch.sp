* refbuf offset at one trim code
.param vin=1.2 cload=10p tramp=10u trim=0
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

vsig SIG 0 {vin}
rsig SIG VIN 5k

* test bus off, trim pins, load through 10 Ohm of line
.include benches/fixture.spice

.control
save v(vout) v(vin)
* the slowest trimmed start-up ends near 7 us, at ss_cold after the 1 us ramp, and the reading checks it
tran 10n 11u
set wr_singlescale
set wr_vecnames
wrdata trimsearch.txt v(vout) v(vin)
.endc
.end
