* refbuf trim linearity, every code in one transient
.param vin=1.2 cload=10p tramp=10u tslot=1u tlead=7u tedge=1n
.include src/refbuf.spice

* supply from a 1 us ramp
vdd VDD 0 pwl(0 0 1u {vdd})

vsig SIG 0 {vin}
rsig SIG VIN 5k

* test bus off, bus load
vatbv ATBV 0 0
ratbv ATBV ATB_VOUT 100
vatbi ATBI 0 0
ratbi ATBI ATB_IBIAS 100
cbus ATB 0 20p
rbus ATB 0 10meg

* Step the code as a six-bit counter, one slot of tslot per count after the lead-in.
* Slot n is sign TRIM5 = bit 5 of n and magnitude n mod 32, so the codes run
* -0 to -31, then +0 to +31. Bit k has period 2^(k+1) tslot, and each edge is
* centred on its slot boundary. A slot of 2 us moved no offset by more than 1 uV
* against 1 us on two samples at tt.
vtrim0 TRIM0_T 0 pulse(0 {vdd} {tlead+tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {2*tslot})
rtrim0 TRIM0_T TRIM0 100
vtrim1 TRIM1_T 0 pulse(0 {vdd} {tlead+2*tslot-tedge/2} {tedge} {tedge} {2*tslot-tedge} {4*tslot})
rtrim1 TRIM1_T TRIM1 100
vtrim2 TRIM2_T 0 pulse(0 {vdd} {tlead+4*tslot-tedge/2} {tedge} {tedge} {4*tslot-tedge} {8*tslot})
rtrim2 TRIM2_T TRIM2 100
vtrim3 TRIM3_T 0 pulse(0 {vdd} {tlead+8*tslot-tedge/2} {tedge} {tedge} {8*tslot-tedge} {16*tslot})
rtrim3 TRIM3_T TRIM3 100
vtrim4 TRIM4_T 0 pulse(0 {vdd} {tlead+16*tslot-tedge/2} {tedge} {tedge} {16*tslot-tedge} {32*tslot})
rtrim4 TRIM4_T TRIM4 100
vtrim5 TRIM5_T 0 pulse(0 {vdd} {tlead+32*tslot-tedge/2} {tedge} {tedge} {32*tslot-tedge} {64*tslot})
rtrim5 TRIM5_T TRIM5 100

* EN tied to VDD through a source, so the buffer runs as specified
ven EN_T VDD 0
ren EN_T EN 100

xdut VDD 0 VIN VOUT EN ATB ATB_VOUT ATB_IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 refbuf

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

* end of the last slot
.csparam tstop={tlead+64*tslot}

.control
save v(vout) v(vin) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n $&tstop
set wr_singlescale
set wr_vecnames
* Write the offset itself, so that its microvolts keep their digits.
wrdata trimlin.txt v(vout)-v(vin) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
