* refbuf device voltages through a power-down and a wake
.param vin=1.2 cload=20p trim=0 en_edge=1n

.include src/refbuf.spice

* supply from a 1 us ramp, EN rising with it, so the buffer starts and runs
vdd VDD 0 pwl(0 0 1u {vdd})
vsig SIG 0 pwl(0 0 {1u*vin/vdd} {vin})
rsig SIG VIN 5k

* EN falls at 12 us, when even a trimmed start-up at ss_cold has settled, stays low for 10 us and
* rises again; both edges take en_edge
ven EN_T 0 pwl(0 0 1u {vdd} 12u {vdd} {12u+en_edge} 0 {22u+en_edge} 0 {22u+2*en_edge} {vdd})
ren EN_T EN 100

* test bus off through real sources, bus on a 10 MOhm meter and 30 pF
vatbv ATBV 0 0
ratbv ATBV ATB_VOUT 100
vatbi ATBI 0 0
ratbi ATBI ATB_IBIAS 100
cbus ATB 0 30p
rbus ATB 0 10meg

* trim pins
.include benches/trim_pins.spice

xdut VDD 0 VIN VOUT EN ATB ATB_VOUT ATB_IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

.control
save v(vdd) v(en) v(vin) v(vout)
* nodes of every device
tran 2n 32u

* windows: the entry from 1 us before EN leaves VDD to 2 us after its mid-edge, the power-down until
* the rising mid-edge, and the wake to the end
let half = vecmax(v(vdd)) / 2
let near_top = 0.95 * vecmax(v(vdd))
meas tran t_leave when v(en)=$&near_top fall=1
meas tran t_fall when v(en)=$&half fall=1
meas tran t_rise when v(en)=$&half rise=2
let w_entry = time ge (t_leave - 1u) and time le (t_fall + 2u)
let w_off = time ge (t_fall + 2u) and time le t_rise
let w_wake = time ge t_rise

* the buffer runs before EN leaves VDD and again at the end
let t_before = t_leave - 200n
meas tran vin_run find v(vin) at=$&t_leave
meas tran vout_run avg v(vout) from=$&t_before to=$&t_leave
let vout_end = v(vout)[length(v(vout)) - 1]
echo reading vin_run $&vin_run
echo reading vout_run $&vout_run
echo reading vout_end $&vout_end

* largest voltage between the nets of each pair in each window
* device voltages
.endc
.end
