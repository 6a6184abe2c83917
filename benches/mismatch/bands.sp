band currents of the ring at fixed control voltages, one operating point a band
.include ../../circuits/vco.sp
.param ibias=38u vlow=0.2 vhigh=0.5
.csparam supply={vdd}
.csparam vlow={vlow}
.csparam vhigh={vhigh}

vsupply vdd 0 {vdd}
iib vdd ib {ibias}
vctl vctrl 0 {vlow}
* band code from one swept source, a bit a behavioural source
vcode code 0 0
bband4 band4 0 v={vdd}*floor(v(code)/16+0.01)
bband3 band3 0 v={vdd}*(floor(v(code)/8+0.01)-2*floor(v(code)/16+0.01))
bband2 band2 0 v={vdd}*(floor(v(code)/4+0.01)-2*floor(v(code)/8+0.01))
bband1 band1 0 v={vdd}*(floor(v(code)/2+0.01)-2*floor(v(code)/4+0.01))
bband0 band0 0 v={vdd}*(floor(v(code)+0.01)-2*floor(v(code)/2+0.01))
xvco vctrl ib band4 band3 band2 band1 band0 ra tap vdd 0 vco

* the ring held at one state, so that the operating point does not rest on its balance point
vbreak xvco.r1 0 0

* the ring's stage current, read from a copy of a starving pmos on the vco's node pb
Nsense sensed xvco.pb vdd vdd pmos_slvt nfin=40 l=40n
vsense sensed held 0
vheld held 0 {vdd/2}

* wire loads
cw_vctrl vctrl 0 {0.15f*wire}
cw_ib ib 0 {0.15f*wire}
cw_ra ra 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}

* rshunt gives the legs whose switches are open a path at dc
.option klu rshunt=1e10
.control
dc vcode 0 31 1
let low = i(vsense) * 1e6
print low
alter vctl dc = $&vhigh
dc vcode 0 31 1
let high = i(vsense) * 1e6
print high
rusage time
.endc
.end
