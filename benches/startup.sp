* refbuf start-up
.param vin=1.2 cload=10p tramp=10u trim=0

.include src/refbuf.spice

* the test bus stays schematic where the configuration leaves it out
.include src/refbuf_atb.spice

* supply ramps from 0 over tramp, the bandgap follows it up to vin
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vsig SIG 0 pwl(0 0 {tramp*vin/vdd} {vin})
rsig SIG VIN 5k

* ramp length as a node, for the measurement
vtramp TRAMP 0 {tramp}

* test bus off, load through 10 Ohm of line
.include benches/fixture.spice

.tran 5n {tramp+20u}
.control
save v(vout) v(vin) v(tramp)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(vin) v(tramp)
.endc
.end
