* refbuf deck without a control block, for the model bench tests
.param vin=1.2
vsig SIG 0 {vin}
rsig SIG 0 5k
.end
