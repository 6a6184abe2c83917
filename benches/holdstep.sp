* hold step: ib_vco and ib_cp while hold closes from vctrl at the high limit onto vsearch
.include ../circuits/bias.sp
.include ../circuits/cp.sp
.include ../circuits/lpf.sp

vdd vdd 0 {vdd}

* reference clock, 250 MHz with 15 ps edges through 200 ohm
vrefck refs 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
rrefck refs refck 200

* vsel 01 (vsearch) throughout, en high, hold closes at 500 ns
ven ens 0 {vdd}
ren ens en 1k
vsel1 vsel1 0 0
vsel0 sel0s 0 {vdd}
rsel0 sel0s vsel0 1k
vholdctl holds 0 pwl(0 0 500n 0 500.015n {vdd})
rhold holds hold 1k
vacq acq 0 0

xbias refck en vsel1 vsel0 ibvco ibcp vhold vdd 0 bias
xlpf vctrl vhold hold acq vdd 0 lpf

* ib_vco into a copy of the vco's input: its diode, its filter capacitor and its legs
vsensevco ibvco ibvcoin 0
Nvcoib ibvcoin ibvcoin 0 0 nmos_rvt nfin=8 l=40n
Nvcolegs vdd ibvcoin 0 0 nmos_rvt nfin=86 l=40n
cvcoib ibvcoin 0 {40p*cfac}

* ib_cp into the charge pump, idle with cp_en low, its output on vctrl
vsensecp ibcp ibcpin 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0
vcpen cpen 0 0
xcp up upb dn dnb icp3 icp2 icp1 icp0 cpen ibcpin vctrl vdd 0 cp

* wire loads
cw_refck refck 0 {0.15f*wire}
cw_ibvco ibvco 0 {0.15f*wire}
cw_ibcp ibcp 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}
cw_vctrl vctrl 0 {0.15f*wire}
cw_hold hold 0 {0.15f*wire}

* vctrl starts at the high limit of the control range; the operating point solves the filter
* around it, and the transient then lets it go
.ic v(vctrl)={40*vdd/56}

.option method=trap
.control
tran 7p 800n 0 7p
let supply = v(vdd)[0]

* references over the 100 ns before hold closes, the switched capacitor settled by then
meas tran vcoref avg i(vsensevco) from=400n to=500n
meas tran cpref avg i(vsensecp) from=400n to=500n
meas tran vcomax max i(vsensevco) from=500n to=800n
meas tran vcomin min i(vsensevco) from=500n to=800n
meas tran cpmax max i(vsensecp) from=500n to=800n
meas tran cpmin min i(vsensecp) from=500n to=800n
meas tran cpbeforemax max i(vsensecp) from=400n to=500n
meas tran cpbeforemin min i(vsensecp) from=400n to=500n
meas tran trefbefore avg v(xbias.tref) from=400n to=500n
meas tran trefmax max v(xbias.tref) from=500n to=800n
meas tran trefmin min v(xbias.tref) from=500n to=800n
meas tran vctrlstart find v(vctrl) at=499n
meas tran vctrlend avg v(vctrl) from=790n to=800n
let settled = vctrlend + 0.01*(vctrlstart - vctrlend)
meas tran tsettle when v(vctrl)=$&settled fall=1 td=500n

let ib_vco_move_pct = 100*max(vcomax - vcoref, vcoref - vcomin)/vcoref
let ib_cp_move_pct = 100*max(cpmax - cpref, cpref - cpmin)/cpref
let ib_cp_ripple_before_pct = 100*(cpbeforemax - cpbeforemin)/cpref
let tref_move_mv = 1e3*max(trefmax - trefbefore, trefbefore - trefmin)
let ib_vco_ua = vcoref*1e6
let ib_cp_ua = cpref*1e6
let vctrl_start_v = vctrlstart
let vctrl_end_v = vctrlend
let vsearch_v = 19*supply/56
let vctrl_settle_ns = (tsettle - 500n)*1e9

echo "ib_vco_move_pct = $&ib_vco_move_pct"
echo "ib_cp_move_pct = $&ib_cp_move_pct"
echo "ib_cp_ripple_before_pct = $&ib_cp_ripple_before_pct"
echo "tref_move_mv = $&tref_move_mv"
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "vctrl_start_v = $&vctrl_start_v"
echo "vctrl_end_v = $&vctrl_end_v"
echo "vsearch_v = $&vsearch_v"
echo "vctrl_settle_ns = $&vctrl_settle_ns"
.endc
.end
