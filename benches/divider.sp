divider bench: dclk from the trim at mid code, pfd load, release on a 250 MHz reference edge
.include ../circuits/trim.sp
.include ../circuits/divider.sp
.include ../circuits/pfd.sp
.include ../circuits/outbuf.sp

* supplies, the divider on its own source for its current
vsupply vdd 0 {vdd}
vdivider vddd 0 {vdd}

* 4 GHz tap edge
* the source drives a copy of the vco tap inverter, loaded by the outbuf as in the ring.
vtap tapsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)
rtap tapsrc tb 200
Ntapp tap tb vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: as the vco tap inverter
Ntapn tap tb 0 0 nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: as the vco tap inverter
xoutbuf tap clkout vdd 0 outbuf
cclkout clkout 0 20f

* trim held at code 64
vt6 t6src 0 {vdd}
rt6 t6src trim6 1k
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
xtrim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd 0 trim

* ratio code, changed between the runs
.param c4=1 c3=0 c2=0 c1=0 c0=0
vn4 n4src 0 {vdd*c4}
vn3 n3src 0 {vdd*c3}
vn2 n2src 0 {vdd*c2}
vn1 n1src 0 {vdd*c1}
vn0 n0src 0 {vdd*c0}
rn4 n4src n4 1k
rn3 n3src n3 1k
rn2 n2src n2 1k
rn1 n1src n1 1k
rn0 n0src n0 1k

* reference, and the release on its rising edge at 1 ns
* the last run moves the release into the dclk high phase ahead of the first counted edge.
.param trel=1n
vref refsrc 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
rref refsrc ref_pfd 200
vrst rstsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+15p} 0)
rrst rstsrc div_rst 200

* device under test and its load
xdiv dclk n4 n3 n2 n1 n0 div_rst div vddd 0 divider
xpfd ref_pfd div div_rst up up_b dn dn_b vdd 0 pfd
cup up 0 1f
cupb up_b 0 1f
cdn dn 0 1f
cdnb dn_b 0 1f

* wire loads
cw_tb tb 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_div div 0 {0.15f*wire}
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_div_rst div_rst 0 {0.15f*wire}
cw_up up 0 {0.15f*wire}
cw_up_b up_b 0 {0.15f*wire}
cw_dn dn 0 {0.15f*wire}
cw_dn_b dn_b 0 {0.15f*wire}

.control
option method=trap

* N = 16
tran 0.5p 13.4n 0 1p uic
let half = v(vdd)[0]/2
meas tran tck1 when v(dclk)=$&half rise=1 td=1.015n
meas tran tdiv1 when v(div)=$&half rise=1 td=1.015n
meas tran tdiv2 when v(div)=$&half rise=2 td=1.015n
meas tran tdiv3 when v(div)=$&half rise=3 td=1.015n
let tlook = tdiv1 - 100p
meas tran tckd when v(dclk)=$&half rise=1 td=$&tlook
meas tran idiv avg i(vdivider) from=$&tdiv1 to=$&tdiv3
let count = (tdiv2 - tdiv1)/250p
let again = (tdiv3 - tdiv2)/250p
let first = (tckd - tck1)/250p + 1
let delay = (tdiv1 - tckd)*1e12
let current = -idiv*1e6
set count_n16 = "$&count"
set check_n16 = "$&again"
set first_n16 = "$&first"
set clk_to_div = "$&delay"
set current_ua = "$&current"

* N = 8
alterparam c4=0
alterparam c3=1
reset
tran 0.5p 7.4n 0 1p uic
let half = v(vdd)[0]/2
meas tran tck1 when v(dclk)=$&half rise=1 td=1.015n
meas tran tdiv1 when v(div)=$&half rise=1 td=1.015n
meas tran tdiv2 when v(div)=$&half rise=2 td=1.015n
meas tran tdiv3 when v(div)=$&half rise=3 td=1.015n
let tlook = tdiv1 - 100p
meas tran tckd when v(dclk)=$&half rise=1 td=$&tlook
let count = (tdiv2 - tdiv1)/250p
let again = (tdiv3 - tdiv2)/250p
let first = (tckd - tck1)/250p + 1
set count_n8 = "$&count"
set check_n8 = "$&again"
set first_n8 = "$&first"

* N = 9
alterparam c0=1
reset
tran 0.5p 8.4n 0 1p uic
let half = v(vdd)[0]/2
meas tran tck1 when v(dclk)=$&half rise=1 td=1.015n
meas tran tdiv1 when v(div)=$&half rise=1 td=1.015n
meas tran tdiv2 when v(div)=$&half rise=2 td=1.015n
meas tran tdiv3 when v(div)=$&half rise=3 td=1.015n
let tlook = tdiv1 - 100p
meas tran tckd when v(dclk)=$&half rise=1 td=$&tlook
let count = (tdiv2 - tdiv1)/250p
let again = (tdiv3 - tdiv2)/250p
let first = (tckd - tck1)/250p + 1
set count_n9 = "$&count"
set check_n9 = "$&again"
set first_n9 = "$&first"

* N = 11
alterparam c1=1
reset
tran 0.5p 9.4n 0 1p uic
let half = v(vdd)[0]/2
meas tran tck1 when v(dclk)=$&half rise=1 td=1.015n
meas tran tdiv1 when v(div)=$&half rise=1 td=1.015n
meas tran tdiv2 when v(div)=$&half rise=2 td=1.015n
meas tran tdiv3 when v(div)=$&half rise=3 td=1.015n
let tlook = tdiv1 - 100p
meas tran tckd when v(dclk)=$&half rise=1 td=$&tlook
let count = (tdiv2 - tdiv1)/250p
let again = (tdiv3 - tdiv2)/250p
let first = (tckd - tck1)/250p + 1
set count_n11 = "$&count"
set check_n11 = "$&again"
set first_n11 = "$&first"

* N = 13
alterparam c2=1
alterparam c1=0
reset
tran 0.5p 11.4n 0 1p uic
let half = v(vdd)[0]/2
meas tran tck1 when v(dclk)=$&half rise=1 td=1.015n
meas tran tdiv1 when v(div)=$&half rise=1 td=1.015n
meas tran tdiv2 when v(div)=$&half rise=2 td=1.015n
meas tran tdiv3 when v(div)=$&half rise=3 td=1.015n
let tlook = tdiv1 - 100p
meas tran tckd when v(dclk)=$&half rise=1 td=$&tlook
let count = (tdiv2 - tdiv1)/250p
let again = (tdiv3 - tdiv2)/250p
let first = (tckd - tck1)/250p + 1
set count_n13 = "$&count"
set check_n13 = "$&again"
set first_n13 = "$&first"

* N = 15
alterparam c1=1
reset
tran 0.5p 12.9n 0 1p uic
let half = v(vdd)[0]/2
meas tran tck1 when v(dclk)=$&half rise=1 td=1.015n
meas tran tdiv1 when v(div)=$&half rise=1 td=1.015n
meas tran tdiv2 when v(div)=$&half rise=2 td=1.015n
meas tran tdiv3 when v(div)=$&half rise=3 td=1.015n
let tlook = tdiv1 - 100p
meas tran tckd when v(dclk)=$&half rise=1 td=$&tlook
let count = (tdiv2 - tdiv1)/250p
let again = (tdiv3 - tdiv2)/250p
let first = (tckd - tck1)/250p + 1
set count_n15 = "$&count"
set check_n15 = "$&again"
set first_n15 = "$&first"

* N = 15, released while dclk is high
alterparam trel=0.92n
reset
tran 0.5p 5.4n 0 1p uic
let half = v(vdd)[0]/2
meas tran tck1 when v(dclk)=$&half rise=1 td=0.935n
meas tran tdiv1 when v(div)=$&half rise=1 td=0.935n
let tlook = tdiv1 - 100p
meas tran tckd when v(dclk)=$&half rise=1 td=$&tlook
let first = (tckd - tck1)/250p + 1
set first_n15_high = "$&first"

echo "count_n16 = $count_n16"
echo "count_n8 = $count_n8"
echo "count_n9 = $count_n9"
echo "count_n11 = $count_n11"
echo "count_n13 = $count_n13"
echo "count_n15 = $count_n15"
echo "check_n16 = $check_n16"
echo "check_n8 = $check_n8"
echo "check_n9 = $check_n9"
echo "check_n11 = $check_n11"
echo "check_n13 = $check_n13"
echo "check_n15 = $check_n15"
echo "first_edge_n16 = $first_n16"
echo "first_edge_n8 = $first_n8"
echo "first_edge_n9 = $first_n9"
echo "first_edge_n11 = $first_n11"
echo "first_edge_n13 = $first_n13"
echo "first_edge_n15 = $first_n15"
echo "first_edge_n15_high = $first_n15_high"
echo "clk_to_div_ps = $clk_to_div"
echo "current_ua = $current_ua"
.endc
.end
