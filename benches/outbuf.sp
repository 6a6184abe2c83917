outbuf bench: tap-like edges into the 20 fF tile clock root
.include ../circuits/outbuf.sp
.include ../circuits/trim.sp

* 4 GHz edges through a copy of the vco tap buffer
vsupply vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} 100p 15p 15p 110p 250p)
rclk src in 200
Nsp1 mid in vdd vdd pmos_slvt nfin=2 l=20n
Nsn1 mid in 0 0 nmos_slvt nfin=2 l=20n
Nsp2 tap mid vdd vdd pmos_slvt nfin=4 l=20n
Nsn2 tap mid 0 0 nmos_slvt nfin=4 l=20n

* trim at code 64 on the same tap, its output loaded as by the divider clock input
xtrim tap vdd 0 0 0 0 0 0 dclk vdd 0 trim
Ndp dload dclk vdd vdd pmos_rvt nfin=9 l=20n
Ndn dload dclk 0 0 nmos_rvt nfin=10 l=20n

* outbuf on its own supply source so that its current can be read
voutbuf vddout 0 {vdd}
xout tap clkout vddout 0 outbuf
croot clkout 0 20f
cw_mid mid 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_dload dload 0 {0.15f*wire}
cw_clkout clkout 0 {0.15f*wire}

.control
option method=trap
tran 0.5p 1.1n 0 1p uic
let low = v(vdd)[0]*0.1
let mid = v(vdd)[0]*0.5
let high = v(vdd)[0]*0.9
meas tran trise trig v(clkout) val=$&low rise=1 td=600p targ v(clkout) val=$&high rise=1 td=600p
meas tran tfall trig v(clkout) val=$&high fall=1 td=600p targ v(clkout) val=$&low fall=1 td=600p
meas tran tdelay trig v(tap) val=$&mid rise=1 td=600p targ v(clkout) val=$&mid rise=1 td=600p
meas tran tdelayf trig v(tap) val=$&mid fall=1 td=600p targ v(clkout) val=$&mid fall=1 td=600p
meas tran isupply avg i(voutbuf) from=600p to=1100p
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let delay_ps = tdelay*1e12
let delay_fall_ps = tdelayf*1e12
let supply_ua = -isupply*1e6
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "supply_ua = $&supply_ua"
.endc
.end
