* refbuf test-bus glitch
.param vin=1.2 cload=10p tramp=10u trim=0
.param tedge=10u
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

vsig SIG 0 {vin}
rsig SIG VIN 5k

* select VOUT onto the bus once the buffer has settled, 1 ns edge through 100 Ohm
vatbv ATBV 0 pwl(0 0 {tedge} 0 {tedge+1n} {vdd})
ratbv ATBV ATB_VOUT 100
vatbi ATBI 0 0
ratbi ATBI ATB_IBIAS 100

* discharged 30 pF bus, held at 0 V by the tester's 10 MOhm
cbus ATB 0 30p
rbus ATB 0 10meg

* trim pins
.include benches/trim_pins.spice

* EN tied to VDD through a source, so the buffer runs as specified
ven EN_T VDD 0
ren EN_T EN 100

xdut VDD 0 VIN VOUT EN ATB ATB_VOUT ATB_IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

* start of the select edge as a node, for the measurement
vedge EDGE 0 {tedge}

.control
save v(vout) v(atb) v(edge)
tran 0.5n 13u
set wr_singlescale
set wr_vecnames
wrdata glitch.txt v(vout) v(atb) v(edge)
.endc
.end
