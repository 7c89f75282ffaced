* refbuf input offset
.param vin=1.2 cload=10p tramp=10u
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

vsig SIG 0 {vin}
rsig SIG VIN 5k

* test bus off, load through 10 Ohm of line
.include benches/fixture.spice

.control
save v(vout) v(vin)
tran 10n 12u
meas tran vout_end find v(vout) at=12u
meas tran vin_end find v(vin) at=12u
let vos_abs_mv = abs(vout_end - vin_end)*1e3
print vos_abs_mv
.endc
.end
