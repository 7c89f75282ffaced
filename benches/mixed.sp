* refbuf with its test-mode register
.param vin=1.2 cload=10p tramp=10u trim=0
.include src/refbuf.spice

vdd VDD 0 pwl(0 0 1u {vdd})
vsig SIG 0 {vin}
rsig SIG VIN 5k

* tester pins through 100 Ohm, sclk at 10 MHz with rising edges at 50 ns + k 100 ns
vsclk SCLK_T 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rsclk SCLK_T SCLK 100
vrst RST_T 0 pwl(0 0 8.02u 0 8.024u {vdd})
rrst RST_T RST_N 100

* two edges after the release, then words shifted in from 8.25, 11.25, 14.25 and 20.25 us and
* loaded 800 ns later: 00000001 (VOUT on the bus), 11000001 (the same with trim sign 1, magnitude 16),
* 00000010 (bias current on the bus) and 00000001 again; data changes on falling edges
vsdi SDI_T 0 pwl(0 0 8.9u 0 8.902u {vdd} 9.0u {vdd} 9.002u 0
+ 11.2u 0 11.202u {vdd} 11.4u {vdd} 11.402u 0 11.9u 0 11.902u {vdd} 12.0u {vdd} 12.002u 0
+ 14.8u 0 14.802u {vdd} 14.9u {vdd} 14.902u 0
+ 20.9u 0 20.902u {vdd} 21.0u {vdd} 21.002u 0)
rsdi SDI_T SDI 100
vsle SLE_T 0 pwl(0 0 9.0u 0 9.002u {vdd} 9.1u {vdd} 9.102u 0
+ 12.0u 0 12.002u {vdd} 12.1u {vdd} 12.102u 0
+ 15.0u 0 15.002u {vdd} 15.1u {vdd} 15.102u 0
+ 21.0u 0 21.002u {vdd} 21.1u {vdd} 21.102u 0)
rsle SLE_T SLE 100
csdo SDO 0 5p

* register in Icarus, bridges at the supply's levels
* The input threshold is one level at VDD/2, because a clock edge through an unknown state
* would be two rising edges in Verilog. d_cosim takes the outputs in port order and a vector
* MSB first, so trim[5] follows atb_ibias.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/refbuf_tmr.vvp"]
aadc [RST_N SCLK SDI SLE] [rst_n_d sclk_d sdi_d sle_d] to_logic
atmr [rst_n_d sclk_d sdi_d sle_d]
+ [sdo_d sel_vout_d sel_ibias_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] register
adac [sdo_d sel_vout_d sel_ibias_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [SDO SEL_VOUT SEL_IBIAS REG_TRIM5 REG_TRIM4 REG_TRIM3 REG_TRIM2 REG_TRIM1 REG_TRIM0] to_analog
rselv SEL_VOUT ATB_VOUT 100
rseli SEL_IBIAS ATB_IBIAS 100
rtrim5 REG_TRIM5 TRIM5 100
rtrim4 REG_TRIM4 TRIM4 100
rtrim3 REG_TRIM3 TRIM3 100
rtrim2 REG_TRIM2 TRIM2 100
rtrim1 REG_TRIM1 TRIM1 100
rtrim0 REG_TRIM0 TRIM0 100

* EN follows the supply up, falls at 22 us with VOUT selected and rises again at 27.5 us
ven EN_T 0 pwl(0 0 1u {vdd} 22u {vdd} 22.001u 0 27.5u 0 27.501u {vdd})
ren EN_T EN 100

* the bus reaches the macro's pin through a 0 V source, which reads the pin's own current
vpin ATB ATB_PIN 0
xdut VDD 0 VIN VOUT EN ATB_PIN ATB_VOUT ATB_IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

* tester: a 10 MOhm meter on a 20 pF bus; its relay forces 0.5 V from 15.2 to 20 us to read the bias
* current, and from 22.5 to 27 us, with EN low and VOUT selected, to read the current into the pin
cbus ATB 0 20p
rmeter ATB 0 10meg
vforce FORCE 0 0.5
sforce ATB FORCE RELAY 0 tester_relay
vrelay RELAY 0 pwl(0 0 15.2u 0 15.21u 1 20u 1 20.01u 0 22.5u 0 22.51u 1 27u 1 27.01u 0)
.model tester_relay sw(vt=0.5 ron=1 roff=1e12)

.control
save v(vout) v(atb) i(vforce) v(atb_vout) v(atb_ibias) v(sdo) v(en) i(vpin)
tran 5n 32u
set wr_singlescale
set wr_vecnames
wrdata mixed.txt v(vout) v(atb) i(vforce) v(atb_vout) v(atb_ibias) v(sdo) v(en) i(vpin)
.endc
.end
