* refbuf model parameters: MZ curvature
.param x1_rest=0.6764 vz_rest=1.305 va_rest=0.6819

* Z, VZ and VA held at their settled values, X1 from its rest point plus the sweep
vvz NVZ 0 {vz_rest}
vva NVA 0 {va_rest}
vhz NZ 0 {x1_rest}
vrest NR 0 {x1_rest}
vsweep NX NR 0

.control
* 45 mV either side in 5 mV steps; the stop is padded so that rounding keeps the last point
dc vsweep -0.045 0.0451 0.005
set wr_singlescale
set wr_vecnames
wrdata mz_curve.txt i(vsweep)
.endc
.end
