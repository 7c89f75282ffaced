* refbuf bench fixture

* test bus off through real sources, bus load
vatbv ATBV 0 0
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

xdut VDD 0 VIN VOUT EN ATB ATB_VOUT ATB_IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}
