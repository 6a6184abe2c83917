vco bench: band 18 near 4 GHz, frequency, K_vco and supply current
.include ../circuits/vco.sp
.include ../circuits/bias.sp
.include ../circuits/outbuf.sp

xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vring 0 vco
xbias refck vdd 0 0 ib_vco ib_cp vhold vdd 0 bias
xout tap clkout vdd 0 outbuf

* loads of the next stages
* The trim is stood in for by a copy of its input stage. With the whole trim the operating
* point did not converge at ff.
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
* The ring's own supply rises after the operating point, so the ring starts from rest
* instead of its balance point.
vsupply vdd 0 {vdd}
vring vring 0 pwl(0 0 20p 0 50p {vdd})
vref refsrc 0 pulse(0 {vdd} 0.1n 15p 15p 1.985n 4n)
rref refsrc refck 200

* band 18, vctrl at 3/7, 4/7 and 1/2 vdd through the filter resistor
vb4 b4src 0 {vdd}
rb4 b4src band4 1k
vb3 band3 0 0
vb2 band2 0 0
vb1 b1src 0 {vdd}
rb1 b1src band1 1k
vb0 band0 0 0
vctl ctlsrc 0 pwl(0 {3*vdd/7} 3.5n {3*vdd/7} 3.52n {4*vdd/7} 7n {4*vdd/7} 7.02n {vdd/2})
rctl ctlsrc vctrl 4k

.control
option method=trap
tran 1p 10.5n 0 1p
let mid = v(vdd)[0]*0.5
let span = v(vdd)[0]/7
meas tran ta1 when v(tap)=$&mid rise=1 td=1.0n
meas tran ta7 when v(tap)=$&mid rise=7 td=1.0n
meas tran tb1 when v(tap)=$&mid rise=1 td=3.8n
meas tran tb7 when v(tap)=$&mid rise=7 td=3.8n
meas tran tc1 when v(tap)=$&mid rise=1 td=7.3n
meas tran tc7 when v(tap)=$&mid rise=7 td=7.3n
if ta7 > 3.5n | tb7 > 7n
  echo "error: fewer than six periods inside a vctrl step"
end
meas tran iring avg i(vring) from=$&tc1 to=$&tc7
let freq_low = 6/(ta7 - ta1)/1e9
let freq_high = 6/(tb7 - tb1)/1e9
let freq_ghz = 6/(tc7 - tc1)/1e9
let kvco_ghz_per_v = (freq_high - freq_low)/span
let current_ua = -iring*1e6
let power_uw = current_ua*v(vdd)[0]
echo "freq_ghz = $&freq_ghz"
echo "freq_3of7_ghz = $&freq_low"
echo "freq_4of7_ghz = $&freq_high"
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
echo "current_ua = $&current_ua"
echo "power_uw = $&power_uw"
.endc
.end
