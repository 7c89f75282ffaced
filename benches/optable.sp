* refbuf operating point
.param vin=1.2 cload=10p tramp=10u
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
wrdata optable_nodes.txt v(vdd) v(vin) v(vout) v(xdut.vbp) v(xdut.vbpf) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.xcore.x1) v(xdut.xcore.z) v(xdut.xcore.xstage1.fa) v(xdut.xcore.xstage1.fb) v(xdut.xcore.xstage1.md) v(xdut.xcore.xstage1.ms) v(xdut.xcore.xstage1.xs) v(xdut.xcore.xstage1.tail) v(xdut.xcore.xnuller.va) v(xdut.xcore.xnuller.vz) i(vdd)

* device operating points, one line each
echo "device id gm gds vds vdsat vgs vth" > optable_devices.txt
foreach dev xcore.xstage1.xm1 xcore.xstage1.xm2 xcore.xstage2.xm8 xcore.xnuller.xm12 xcore.xnuller.xm13 xcore.xnuller.xmz
  let id = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  let gm = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[gds]
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vth = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
  echo "$dev $&id $&gm $&gds $&vds $&vdsat $&vgs $&vth" >> optable_devices.txt
end
foreach dev xcore.xstage1.xm5 xcore.xstage1.xm6 xcore.xstage1.xm7 xcore.xstage1.xm6c xcore.xstage1.xm7c
  let id = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[id]
  let gm = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[gds]
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vth = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vth]
  echo "$dev $&id $&gm $&gds $&vds $&vdsat $&vgs $&vth" >> optable_devices.txt
end
foreach dev xcore.xstage1.xm3 xcore.xstage1.xm4 xcore.xstage2.xm9 xcore.xnuller.xm11
  let id = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[id]
  let gm = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[gm]
  let gds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[gds]
  let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vgs]
  let vth = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vth]
  echo "$dev $&id $&gm $&gds $&vds $&vdsat $&vgs $&vth" >> optable_devices.txt
end
foreach dev xcore.xstage1.xm3c xcore.xstage1.xm4c
  let id = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id]
  let gm = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[gds]
  let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vth = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "$dev $&id $&gm $&gds $&vds $&vdsat $&vgs $&vth" >> optable_devices.txt
end
.endc
.end
