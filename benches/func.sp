* refbuf staircase function
.param vin=1.2 cload=20p tramp=10u trim=0
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

* bandgap staircase 1.1, 1.2, 1.3, 1.2, 1.1 V through 5 kOhm, 1 ns edges
vsig SIG 0 pwl(0 1.1 12u 1.1 12.001u 1.2 13u 1.2 13.001u 1.3 14u 1.3 14.001u 1.2 15u 1.2 15.001u 1.1)
rsig SIG VIN 5k

* test bus off, load through 10 Ohm of line
.include benches/fixture.spice

.control
save v(vout) v(vin)
tran 2n 16u
set wr_singlescale
set wr_vecnames
wrdata func.txt v(vout) v(vin)
.endc
.end
