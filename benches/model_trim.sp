* refbuf model comparison: offset at trim codes 0, +16 and -31
.param vin=1.2 cload=10p trim=0
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})
vsig SIG 0 {vin}
rsig SIG VIN 5k

* test bus off, trim pins, load through 10 Ohm of line
.include benches/fixture.spice

.control
save v(vout) v(vin)
set wr_singlescale
set wr_vecnames

* one settled transient at each code
foreach code 0 16 -31
  alterparam trim = $code
  reset
  tran 20n 15u
  wrdata trim_{$code}.txt v(vout) v(vin)
  destroy all
end
.endc
.end
