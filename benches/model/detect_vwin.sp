window comparators at two fixed control voltages, read after the falling reference edge
.include ../../circuits/vwin.sp
.param vlo=0.17 vhi=0.53 tread=1.2n

vsupply vdd 0 {vdd}

* reference clock with a 15 ps edge through 200 ohm, high at the operating point (both
* comparators at rest) and falling at 0.3 ns
vrefck refs 0 pwl(0 {vdd} 0.3n {vdd} 0.315n 0)
rrefck refs refck 200

* one copy near each threshold, vctrl through the filter's series resistor and C2
vlo lo_src 0 {vlo}
rlo lo_src vctrl_lo {4k*rfac}
clo vctrl_lo 0 {0.2p*cfac}
vhi hi_src 0 {vhi}
rhi hi_src vctrl_hi {4k*rfac}
chi vctrl_hi 0 {0.2p*cfac}
xlow vctrl_lo refck vlow_a vhigh_a vdd 0 vwin
xhigh vctrl_hi refck vlow_b vhigh_b vdd 0 vwin

* logic inputs on the outputs read, at the last point of the run
Nla lowin vlow_a vdd vdd pmos_rvt nfin=1 l=20n
Nlb lowin vlow_a 0 0 nmos_rvt nfin=1 l=20n
Nha highin vhigh_b vdd vdd pmos_rvt nfin=1 l=20n
Nhb highin vhigh_b 0 0 nmos_rvt nfin=1 l=20n
clowin lowin 0 0.5f
chighin highin 0 0.5f

* wire loads
cw_refck refck 0 {0.15f*wire}
cw_vctrl_lo vctrl_lo 0 {0.15f*wire}
cw_vctrl_hi vctrl_hi 0 {0.15f*wire}
cw_vlow_a vlow_a 0 {0.15f*wire}
cw_vhigh_b vhigh_b 0 {0.15f*wire}

.option method=gear
* The result latches can rest balanced at the operating point. The decision overrides them, but only
* with a maximum step of 1 ps does the transient get through it.
.tran 0.5p {tread} 0 1p
.control
run
let last = length(time) - 1
let low = v(vlow_a)[last]
let high = v(vhigh_b)[last]
echo "vlow_read = $&low"
echo "vhigh_read = $&high"
rusage time
.endc
.end
