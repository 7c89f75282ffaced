* refbuf model comparison: wake from power-down into 20 pF
.param vin=1.2 cload=20p trim=0

* supply ramps over 1 us with EN low, the bandgap follows it up to vin
vdd VDD 0 pwl(0 0 1u {vdd})
vsig SIG 0 pwl(0 0 {1u*vin/vdd} {vin})
rsig SIG VIN 5k

* EN rises at 11 us and falls at 21 us, 1 ns edges through 100 Ohm
ven EN_T 0 pwl(0 0 11u 0 11.001u {vdd} 21u {vdd} 21.001u 0)
ren EN_T EN 100

* buffer wired as refbuf, so the bias lines are nets of this deck
xbias VDD 0 VBP VBPF VBPC VBN VBNC EN refbuf_bias
xcore VDD 0 VIN VOUT VOUT VBP VBPF VBPC VBN VBNC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN refbuf_core
xatb VDD 0 VOUT ATB ATB_VOUT ATB_IBIAS VBP EN refbuf_atb

* test bus off through real sources, bus load
vatbv ATBV 0 0
ratbv ATBV ATB_VOUT 100
vatbi ATBI 0 0
ratbi ATBI ATB_IBIAS 100
cbus ATB 0 20p
rbus ATB 0 10meg

* trim pins
.include benches/trim_pins.spice

* load through 10 Ohm of line
rline VOUT LOAD 10
cl LOAD 0 {cload}

* copy of the folding source M4, its gate on VBPF through a follower so VBPF carries no more load
* Its drain is held 0.43 V below VDD, where FB rests at tt; in saturation the current hardly moves with it.
efollow GCOPY 0 VBPF 0 1
xm4copy DCOPY GCOPY VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=3 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
vm4copy DCOPY FOLD 0
vfold VDD FOLD 0.43

* copy of the two tail units that run from the wake, its gate on VBN through a follower and its drain
* held at 0.6 V, about where TAIL rests
efollowt TGATE 0 VBN 0 1
xtailcopy TDCOPY TGATE 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vtailcopy THOLD TDCOPY 0
vthold THOLD 0 0.6

.control
save v(en) v(vout) i(vm4copy) i(vtailcopy) v(xcore.full)
tran 2n 23u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(vout) i(vm4copy) i(vtailcopy) v(xcore.full)
.endc
.end
