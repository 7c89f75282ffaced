* refbuf power-down and three wakes
.param vin=1.2 cload=10p tramp=10u trim=0

.include src/refbuf.spice

* supply ramps over 1 us with EN low, the bandgap follows it up to vin
vdd VDD 0 pwl(0 0 1u {vdd})
vsig SIG 0 pwl(0 0 {1u*vin/vdd} {vin})
rsig SIG VIN 5k

* EN, 1 ns edges through 100 Ohm:
* wake 1 at 11 us, from a cold power-down held since the supply ramp;
* EN falls at 21 us and is low for 6 us; wake 2 at 27 us, from a power-down entered while running;
* EN low from 32 us for 200 ns; wake 3 at 32.2 us, after a short pulse
ven EN_T 0 pwl(0 0 11u 0 11.001u {vdd} 21u {vdd} 21.001u 0 27u 0 27.001u {vdd}
+ 32u {vdd} 32.001u 0 32.2u 0 32.201u {vdd})
ren EN_T EN 100

* test bus off through real sources, bus load
vatbv ATBV 0 0
ratbv ATBV ATB_VOUT 100
vatbi ATBI 0 0
ratbi ATBI ATB_IBIAS 100
cbus ATB 0 20p
rbus ATB 0 10meg

* trim pins
.include benches/trim_pins.spice

xdut VDD 0 VIN VOUT EN ATB ATB_VOUT ATB_IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

.control
save v(vdd) v(en) v(vout) i(vdd) v(xdut.xcore.x1) v(xdut.xcore.z)
tran 2n 42.2u
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(vdd) v(en) v(vout) i(vdd) v(xdut.xcore.x1) v(xdut.xcore.z)
.endc
.end
