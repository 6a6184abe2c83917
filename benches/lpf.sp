* loop filter: C1, C2 and the series resistance with acq low and high, hold switch settling onto vhold
.include ../circuits/lpf.sp
.include ../circuits/bias.sp

vdd vdd 0 {vdd}
vrfac rfac 0 {rfac}
vcfac cfac 0 {cfac}

* vhold from the bias ladder at vsel 11; refck is held low because only the ladder and mux are used here
vrefck refck 0 0
ven en 0 {vdd}
vsel1 vsel1 0 {vdd}
vsel0 vsel0 0 {vdd}
xbias refck en vsel1 vsel0 ibvco ibcp vhold vdd 0 bias
Nvcoib ibvco ibvco 0 0 nmos_rvt nfin=8 l=40n
Ncpib ibcp ibcp 0 0 nmos_rvt nfin=6 l=40n

* hold rises at 2 ns with a 15 ps edge through 200 ohm
vholdctl holds 0 pwl(0 0 2n 0 2.015n {vdd})
rhold holds hold 200
vacq acq 0 0
xlpf vctrl vhold hold acq vdd 0 lpf

* vctrl starts at 2/7 vdd through 10 Mohm; a 1 A ac current drives the filter
vstart start 0 {2*vdd/7}
rstart vctrl start 10meg
iprobe 0 vctrl dc 0 ac 1

* wire loads
cw_vctrl vctrl 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}
cw_hold hold 0 {0.15f*wire}

.option method=trap
.control
op
let rfactor = v(rfac)
set rfactor = "$&rfactor"
let supply = v(vdd)
set supply = "$&supply"

* C1 and C2 from the charge balance of the 1 A probe at 50 MHz, then the series resistance from
* the current into C1, with acq low and then high
ac lin 1 50meg 50meg
let a = j(2*pi*frequency*v(vctrl))
let b = j(2*pi*frequency*v(xlpf.bot))
let det = real(a)*imag(b) - imag(a)*real(b)
let ctwo = imag(b)/det
let cone = -imag(a)/det
let rseries = real((v(vctrl) - v(xlpf.bot))/(cone*b))
set ctwo = "$&ctwo"
set cone = "$&cone"
set rseries = "$&rseries"
alter vacq dc=$supply
ac lin 1 50meg 50meg
let a = j(2*pi*frequency*v(vctrl))
let b = j(2*pi*frequency*v(xlpf.bot))
let racq = real((v(vctrl) - v(xlpf.bot))/($cone*b))
set racq = "$&racq"

* hold settling with acq high, then low
tran 1p 400n 0 10p
meas tran vfinal avg v(vctrl) from=390n to=400n
meas tran vtarget avg v(vhold) from=390n to=400n
let level = 2*$supply/7 + 0.99*(vtarget - 2*$supply/7)
meas tran tacq when v(vctrl)=$&level rise=last
let settleacq = (tacq - 2n)*1e9
set settleacq = "$&settleacq"
alter vacq dc=0
tran 1p 400n 0 10p
meas tran vfinal avg v(vctrl) from=390n to=400n
meas tran vtarget avg v(vhold) from=390n to=400n
let level = 2*$supply/7 + 0.99*(vtarget - 2*$supply/7)
meas tran thold when v(vctrl)=$&level rise=last
let settle = (thold - 2n)*1e9
let error = (vfinal - vtarget)*1e3

let r_series_kohm = $rseries/1e3
let r_acq_kohm = $racq/1e3
let bypass_ohm = $rseries - 2e3*$rfactor
let added_kohm = ($racq - $rseries)/1e3
let c1_pf = $cone*1e12
let c2_ff = $ctwo*1e15
echo "r_series_kohm = $&r_series_kohm"
echo "r_acq_kohm = $&r_acq_kohm"
echo "acq_added_kohm = $&added_kohm"
echo "bypass_ohm = $&bypass_ohm"
echo "c1_pf = $&c1_pf"
echo "c2_ff = $&c2_ff"
echo "hold_settle_ns = $&settle"
echo "hold_settle_acq_ns = $settleacq"
echo "hold_error_mv = $&error"
.endc
.end
