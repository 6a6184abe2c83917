ring and bias: ring frequency with one bias node moved by a series source
.include ../circuits/vco.sp
.include ../circuits/bias.sp
.include ../circuits/outbuf.sp
.include ../circuits/raswitch.sp
.param b4=1 b3=0 b2=1 b1=0 b0=0 vc=0.5 dv_vctrl=0 stop=8n

xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vring 0 vco
xbias refck vdd 0 0 ib_vco ib_cp vhold vdd 0 bias
xout tap clkout vdd 0 outbuf
xswitch 0 ra 0 vdd vdd 0 raswitch

* loads of the next stages
* The trim is stood in for by a copy of its input stage, as in the vco bench.
Ntp trimin tap vdd vdd pmos_slvt nfin=3 l=20n
Ntn trimin tap 0 0 nmos_slvt nfin=2 l=20n
cclk clkout 0 20f
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n

* top-level wire loads
cw_ra ra 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_vctrl vctrl 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}
cw_ib_vco ib_vco 0 {0.15f*wire}
cw_ib_cp ib_cp 0 {0.15f*wire}
cw_trimin trimin 0 {0.15f*wire}

* supplies and reference clock
* The ring's own supply rises at 20 ps, so the ring starts from rest while the bias starts settled
* with its node moved. benches/ringbias.py starts the bias from its own operating point under uic.
* The reference is held low, because the ring current does not depend on it and a clock would
* move ib_cp's switched capacitor.
vsupply vdd 0 {vdd}
vring vring 0 pwl(0 0 20p 0 50p {vdd})
vref refck 0 0

* band code and vctrl through the filter's series resistor
vb4 band4 0 {b4*vdd}
vb3 band3 0 {b3*vdd}
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vctl ctlsrc 0 {vc*vdd+dv_vctrl}
rctl ctlsrc vctrl {2k*rfac}

.option method=trap
.tran 1p {stop} 0 1p
.control
run
let mid = v(vdd)[0]*0.5
meas tran tfirst when v(tap)=$&mid rise=1 td=2n
meas tran tlast when v(tap)=$&mid rise=5 td=2n
let freq_ghz = 4/(tlast - tfirst)/1e9
echo "freq_ghz = $&freq_ghz"
wrdata ringbias.txt v(tap)
.endc
.end
