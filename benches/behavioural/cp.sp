.subckt cp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib vctrl vdd vss
* the cell's unit falls from 13.7 uA at code 0 to 12.4 uA at code 15 at tt, with the bias block
.param unit=12.8u ibnom=5u rib=60k headroom=0.1 vw=0.04
.func sg(u) {0.5+0.5*tanh(u)}

* bias input
rib ib vss {rib}

* code and current
bcode code vss V = 8*sg((V(icp3,vss)-V(vdd,vss)/2)/vw) + 4*sg((V(icp2,vss)-V(vdd,vss)/2)/vw)
+ + 2*sg((V(icp1,vss)-V(vdd,vss)/2)/vw) + sg((V(icp0,vss)-V(vdd,vss)/2)/vw)
bamps amps vss V = (1 + V(code))*unit/1u*V(ib,vss)/(ibnom*rib)*sg((V(cp_en,vss) - V(vdd,vss)/2)/vw)

* steering pairs
* Each source turns off within about headroom of its rail, so vctrl stays inside the supply.
bup vdd vctrl I = 1u*V(amps)*sg((V(up,vss) - V(up_b,vss))/(2*vw))*sg((V(vdd,vctrl) - headroom)/0.02)
bdn vctrl vss I = 1u*V(amps)*sg((V(dn,vss) - V(dn_b,vss))/(2*vw))*sg((V(vctrl,vss) - headroom)/0.02)
.ends cp
