* refbuf offset trim
.param vin=1.2 cload=10p tramp=10u trim=0
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

vsig SIG 0 {vin}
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
  tran 10n 8u
  wrdata trim_{$code}.txt v(vout) v(vin)
  destroy all
end
.endc
.end
