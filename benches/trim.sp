* refbuf offset trim
.param vin=1.2 cload=10p tramp=10u trim=0 vstep=0 vbig=0
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

* steps of vstep at 8 and 10 us and of -vbig at 12 and 14 us, 1 ns edges, through 5 kOhm
vsig SIG 0 pwl(0 {vin} 8u {vin} 8.001u {vin+vstep} 10u {vin+vstep} 10.001u {vin}
+ 12u {vin} 12.001u {vin-vbig} 14u {vin-vbig} 14.001u {vin})
rsig SIG VIN 5k

* test bus off, trim pins, load through 10 Ohm of line
.include benches/fixture.spice

* One mismatch draw serves every code: alterparam and reset keep it.
.control
save v(vout) v(vin)
set wr_singlescale
set wr_vecnames
foreach code 0 -1 1 -2 2 -4 4 -8 8 -16 16 15 -31 31
  alterparam trim = $code
  reset
  tran 10n 11u
  wrdata trim_{$code}.txt v(vout) v(vin)
  destroy all
end

* Step the reference at full code by 10 mV, then by 100 mV, both ways
* RT and the units' gate line NG are probed by their names in the extracted core; the schematic
* names them xdut.xcore.xstage1.xtrim.rt and xdut.xcore.xstage1.xtrim.ng.
alterparam trim = 31
alterparam vstep = 10m
alterparam vbig = 100m
reset
save v(vin) v(xdut.xcore.xstage1_xtrim_rt) v(xdut.xcore.xstage1_xtrim_ng)
tran 1n 16u
wrdata trim_ref.txt v(vin) v(xdut.xcore.xstage1_xtrim_rt) v(xdut.xcore.xstage1_xtrim_ng)
.endc
.end
