* refbuf model parameters: small-signal blocks
.param vin=1.2 cload=10p trim=0 mim_w=42 mim_l=43
vdd VDD 0 {vdd}

* EN of the four copies tied to VDD through a source, so each buffer runs as specified
ven EN_T VDD 0
ren EN_T EN 100

* trim pins, shared by the four copies
.include benches/trim_pins.spice

* A 1 TH inductor closes a loop at DC only, and 1 TF capacitors ground nodes for AC only.

* stage 1 into X1 held at AC ground, driven at INN as the loop drives it
vsiga SIGa 0 {vin}
rsiga SIGa INa 5k
xbiasa VDD 0 VBPa VBPFa VBPCa VBNa VBNCa EN refbuf_bias
xcorea VDD 0 INa INNa OUTa VBPa VBPFa VBPCa VBNa VBNCa TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN X1a Za VZa VAa refbuf_core_probe
xatba VDD 0 OUTa ATBa 0 0 VBPa EN refbuf_atb
rbusa ATBa 0 10meg
lfba OUTa INNa 1T
cfba INNa DRVa 1T
vdrva DRVa 0 dc 0 ac 1
vpra X1a SHTa 0
cshta SHTa 0 1T
rlinea OUTa LOADa 10
cla LOADa 0 {cload}

* X1 driven, OUT at AC ground
vsigb SIGb 0 {vin}
rsigb SIGb INb 5k
xbiasb VDD 0 VBPb VBPFb VBPCb VBNb VBNCb EN refbuf_bias
xcoreb VDD 0 INb OUTb OUTb VBPb VBPFb VBPCb VBNb VBNCb TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN X1b Zb VZb VAb refbuf_core_probe
xatbb VDD 0 OUTb ATBb 0 0 VBPb EN refbuf_atb
rbusb ATBb 0 10meg
cshtb OUTb 0 1T
vdrvb DRVb 0 dc 0 ac 1
cdrvb DRVb PRb 1T
vprb PRb X1b 0

* X1 driven, OUT and Z at AC ground
vsigc SIGc 0 {vin}
rsigc SIGc INc 5k
xbiasc VDD 0 VBPc VBPFc VBPCc VBNc VBNCc EN refbuf_bias
xcorec VDD 0 INc OUTc OUTc VBPc VBPFc VBPCc VBNc VBNCc TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN X1c Zc VZc VAc refbuf_core_probe
xatbc VDD 0 OUTc ATBc 0 0 VBPc EN refbuf_atb
rbusc ATBc 0 10meg
cshtc OUTc 0 1T
czc Zc 0 1T
vdrvc DRVc 0 dc 0 ac 1
cdrvc DRVc PRc 1T
vprc PRc X1c 0

* OUT driven without its load, X1 at AC ground
vsigd SIGd 0 {vin}
rsigd SIGd INd 5k
xbiasd VDD 0 VBPd VBPFd VBPCd VBNd VBNCd EN refbuf_bias
xcored VDD 0 INd OUTd OUTd VBPd VBPFd VBPCd VBNd VBNCd TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN X1d Zd VZd VAd refbuf_core_probe
xatbd VDD 0 OUTd ATBd 0 0 VBPd EN refbuf_atb
rbusd ATBd 0 10meg
cshtd X1d 0 1T
vdrvd DRVd 0 dc 0 ac 1
cdrvd DRVd PRd 1T
vprd PRd OUTd 0

* Miller capacitor alone, at the size of the netlist
vmim MIM 0 dc 0 ac 1
xmim MIM 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

.control
op
print v(x1a) v(outa) v(x1b) v(x1c) v(x1d) > ac_op.txt
ac dec 20 1 1g
let gm = i(vpra)/v(inna)
let yx1 = i(vprb)/v(x1b)
let yx1z = i(vprc)/v(x1c)
let yout = i(vprd)/v(outd)
let hbp = v(vbpd)/v(outd)
let ymim = -i(vmim)
set wr_singlescale
set wr_vecnames
wrdata ac_gm.txt gm
wrdata ac_yx1.txt yx1
wrdata ac_yx1z.txt yx1z
wrdata ac_yout.txt yout
wrdata ac_hbp.txt hbp
wrdata ac_mim.txt ymim
.endc
.end
