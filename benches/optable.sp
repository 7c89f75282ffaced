* refbuf operating point
.param vin=1.2 cload=10p tramp=10u trim=0
.include src/refbuf.spice

* supply from a 1 us ramp, then a settled transient
vdd VDD 0 pwl(0 0 1u {vdd})
vsig SIG 0 {vin}
rsig SIG VIN 5k

* test bus off, load through 10 Ohm of line
.include benches/fixture.spice

.control
* take the operating point from the last point of a transient, so the start-up is exercised
tran 20n 15u
set wr_singlescale
set wr_vecnames
* node voltages
wrdata optable_nodes.txt v(vdd) v(vin) v(vout) v(xdut.vbp) v(xdut.vbpf) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.xcore.x1) v(xdut.xcore.z) v(xdut.xcore.xstage1_fa) v(xdut.xcore.xstage1_fb) v(xdut.xcore.xstage1_md) v(xdut.xcore.xstage1_ms) v(xdut.xcore.xstage1_xs) v(xdut.xcore.xstage1_tail) v(xdut.xcore.xnuller_va) v(xdut.xcore.xnuller_vz) i(vdd)

* operating points of every transistor, finger by finger
show m : id gm gds vds vdsat vgs vth > optable_devices.txt
.endc
.end
