* bias: ib_vco, ib_cp and its ripple, vhold at every vsel code, I_cp over C1, ring input settling
.include ../circuits/bias.sp
.include ../circuits/cp.sp
.include ../circuits/lpf.sp

vdd vdd 0 {vdd}
vrfac rfac 0 {rfac}
vcfac cfac 0 {cfac}

* reference clock, 250 MHz with 15 ps edges through 200 ohm
vrefck refs 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
rrefck refs refck 200

* vsel steps 00, 01, 10, 11, then en falls and rises again
ven ens 0 pwl(0 {vdd} 1.3u {vdd} 1.3015u 0 1.5u 0 1.5015u {vdd})
vsel1 vsel1 0 pwl(0 0 600n 0 600.015n {vdd})
vsel0 vsel0 0 pwl(0 0 300n 0 300.015n {vdd} 600n {vdd} 600.015n 0 900n 0 900.015n {vdd})
ren ens en 200

xbias refck en vsel1 vsel0 ibvco ibcp vhold vdd 0 bias

* ib_vco into a copy of the vco's input: its diode, its filter capacitor and its legs
vsensevco ibvco ibvcoin 0
Nvcoib ibvcoin ibvcoin 0 0 nmos_rvt nfin=8 l=40n
Nvcolegs legs ibvcoin 0 0 nmos_rvt nfin=86 l=40n
cvcoib ibvcoin 0 {40p*cfac}
vsenselegs vdd legs 0

* ib_cp into the charge pump at code 10, up held on into vctrl at vdd/2
vsensecp ibcp ibcpin 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0
xcp up upb dn dnb icp3 icp2 icp1 icp0 vdd ibcpin cpout vdd 0 cp
vsenseout cpout 0 {0.5*vdd}

* vhold loaded by the loop filter's hold switch, held open
vholdctl hold 0 0
vacq acq 0 0
xlpf vfilt vhold hold acq vdd 0 lpf
rfilt vfilt 0 1meg

* wire loads
cw_refck refck 0 {0.15f*wire}
cw_ibvco ibvco 0 {0.15f*wire}
cw_ibcp ibcp 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}

.option method=trap
.control
tran 7p 2.7u 0 7p
meas tran vh00 avg v(vhold) from=250n to=300n
meas tran vh01 avg v(vhold) from=550n to=600n
meas tran vh10 avg v(vhold) from=850n to=900n
meas tran vh11 avg v(vhold) from=1.15u to=1.2u
meas tran ivco avg i(vsensevco) from=1.2u to=1.3u
meas tran icpbias avg i(vsensecp) from=1.2u to=1.3u
meas tran icpmax max i(vsensecp) from=1.2u to=1.3u
meas tran icpmin min i(vsensecp) from=1.2u to=1.3u
meas tran icpout avg i(vsenseout) from=1.2u to=1.3u
meas tran ivcooff avg i(vsensevco) from=1.48u to=1.5u
meas tran icpoff avg i(vsensecp) from=1.48u to=1.5u
meas tran ilegs avg i(vsenselegs) from=1.2u to=1.3u
meas tran cfacv avg v(cfac) from=1.2u to=1.3u
meas tran rfacv avg v(rfac) from=1.2u to=1.3u
meas tran icpearly avg i(vsensecp) from=1.1u to=1.2u
let nearly = 0.99*icpbias
meas tran tsettle when i(vsensecp)=$&nearly rise=1
let legsnearly = 0.99*ilegs
meas tran tlegs when i(vsenselegs)=$&legsnearly rise=1 td=1.5u

let ib_vco_ua = ivco*1e6
let ib_cp_ua = icpbias*1e6
let ib_cp_ripple_pct = 100*(icpmax - icpmin)/icpbias
let ib_cp_drift_pct = 100*(icpbias - icpearly)/icpbias
let ib_cp_settle_ns = (tsettle - 1n)*1e9
let ring_input_settle_ns = (tlegs - 1.5u)*1e9
let vhold_00_mv = vh00*1e3
let vhold_01_mv = vh01*1e3
let vhold_10_mv = vh10*1e3
let vhold_11_mv = vh11*1e3
let icp_code10_ua = icpout*1e6
let icp_over_c1 = icpout/(0.5e-12*cfacv)*1e-6
let ib_vco_off_ua = ivcooff*1e6
let ib_cp_off_ua = icpoff*1e6

echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_cp_ripple_pct = $&ib_cp_ripple_pct"
echo "ib_cp_drift_pct = $&ib_cp_drift_pct"
echo "ib_cp_settle_ns = $&ib_cp_settle_ns"
echo "ring_input_settle_ns = $&ring_input_settle_ns"
echo "vhold_00_mv = $&vhold_00_mv"
echo "vhold_01_mv = $&vhold_01_mv"
echo "vhold_10_mv = $&vhold_10_mv"
echo "vhold_11_mv = $&vhold_11_mv"
echo "icp_code10_ua = $&icp_code10_ua"
echo "icp_over_c1 = $&icp_over_c1"
echo "ib_vco_off_ua = $&ib_vco_off_ua"
echo "ib_cp_off_ua = $&ib_cp_off_ua"
.endc
.end
