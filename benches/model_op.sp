* refbuf model parameters: operating point from a settled transient
.param vin=1.2 cload=10p trim=0 rtester=100k

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})
vsig SIG 0 {vin}
rsig SIG VIN 5k

* buffer wired as refbuf, with X1, Z, VZ and VA of the core brought out
xbias VDD 0 VBP VBPF VBPC VBN VBNC EN refbuf_bias
xcore VDD 0 VIN VOUT VOUT VBP VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN X1 Z VZ VA refbuf_core_probe
xatb VDD 0 VOUT ATB ATB_VOUT ATB_IBIAS VBP EN refbuf_atb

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

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

* test bus on its own supply: output gate on, then bias tap on, each into a tester
vddt TVDD 0 pwl(0 0 1u {vdd})
vent ENT_T TVDD 0
rent ENT_T TEN 100
xbiasv TVDD 0 TBPV TBPFV TBPCV TBNV TBNCV TEN refbuf_bias
voutv TOUTV 0 {vin}
rselv TVDD TSELV 100
xatbv TVDD 0 TOUTV TATBV TSELV 0 TBPV TEN refbuf_atb
rtesterv TATBV 0 {rtester}
xbiasi TVDD 0 TBPI TBPFI TBPCI TBNI TBNCI TEN refbuf_bias
vouti TOUTI 0 {vin}
rseli TVDD TSELI 100
xatbi TVDD 0 TOUTI TATBI 0 TSELI TBPI TEN refbuf_atb
rtesteri TATBI 0 {rtester}

.control
save v(vout) v(vin) v(x1) v(vz) v(va) i(vdd) v(toutv) v(tatbv) v(tatbi)
tran 20n 15u
set wr_singlescale
set wr_vecnames
wrdata op_nodes.txt v(vout) v(vin) v(x1) v(vz) v(va) i(vdd) v(toutv) v(tatbv) v(tatbi)

* every finger at the last point
show m : id gm gds vds vdsat vgs vth > op_devices.txt
.endc
.end
