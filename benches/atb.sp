* refbuf test-bus bench
.param vin=1.2 cload=10p tramp=10u trim=0
.param ratb=1k

.include src/refbuf.spice

* trim pins, shared by the three copies
.include benches/trim_pins.spice

* ramp the supply, drive the input and the idle selects
Vdd vdd 0 PWL(0 0 1u {vdd})
Vin_source vin_source 0 PWL(0 0 1n {vin})
Vlow low 0 0

* EN of the three copies tied to VDD through a source, so each buffer runs as specified
Ven en_t vdd 0
Ren en_t en 100

* put the output on a 20 pF bus with a 10 MOhm meter
Rin_out vin_source vin_out 5k
Rsel_out sel_out atb_vout_out 100
Vsel_out sel_out 0 PWL(0 0 4u 0 4.001u {vdd})
Rsel_out_ib low atb_ibias_out 100
Xout vdd 0 vin_out vout_out en atb_out atb_vout_out atb_ibias_out TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf
Rline_out vout_out line_out 10
Cload_out line_out 0 {cload}
Cbus_out atb_out 0 20p
Rmeter_out atb_out 0 10meg

* source the bias current into a tester at 0.5 V
Rin_ib vin_source vin_ib 5k
Rsel_ib sel_ib atb_ibias_ib 100
Vsel_ib sel_ib 0 PWL(0 0 4u 0 4.001u {vdd})
Rsel_ib_out low atb_vout_ib 100
Xib vdd 0 vin_ib vout_ib en atb_ib atb_vout_ib atb_ibias_ib TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf
Rline_ib vout_ib line_ib 10
Cload_ib line_ib 0 {cload}
Vtester atb_ib 0 0.5

* turn both gates off and drive the bus low, then high
Rin_off vin_source vin_off 5k
Rsel_off_out low atb_vout_off 100
Rsel_off_ib low atb_ibias_off 100
Xoff vdd 0 vin_off vout_off en atb_off atb_vout_off atb_ibias_off TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf
Rline_off vout_off line_off 10
Cload_off line_off 0 {cload}
Vbus bus 0 PWL(0 0 15u 0 15.001u {vdd})
Rbus bus atb_off {ratb}

.save v(atb_out) v(vout_out) i(vtester) i(vbus)

.control
tran 2n 30u
set wr_singlescale
set wr_vecnames
wrdata atb.txt v(atb_out) v(vout_out) i(vtester) i(vbus)
.endc
.end
