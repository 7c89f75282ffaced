* refbuf output noise
.param vin=1.2 cload=10p tramp=10u trim=0
.include src/refbuf.spice

* supply and bandgap at DC, for the operating point of .noise
vdd VDD 0 {vdd}
vsig SIG 0 dc {vin} ac 1

* The 5 kOhm stands for the bandgap's own output resistance, whose noise belongs to the bandgap, so it is noiseless here.
rsig SIG VIN 5k noisy=0

* test bus off, load through 10 Ohm of line
.include benches/fixture.spice

* KLU breaks .noise, so keep the sparse solver even where KLU is the default
.options sparse

.control
unset sqrnoise
op
let vout_op = v(vout)
let vin_op = v(vin)
noise v(vout) vsig dec 20 1 100meg

* write the density with the operating point beside it, so the measurement can check it
setplot noise1
let vout_dc = 0 * onoise_spectrum + op1.vout_op
let vin_dc = 0 * onoise_spectrum + op1.vin_op
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum vout_dc vin_dc
.endc
.end
