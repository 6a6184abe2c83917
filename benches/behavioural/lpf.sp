.subckt lpf vctrl vhold hold acq vdd vss
.param gon=10m vw=0.04
.func sg(u) {0.5+0.5*tanh(u)}

* filter, the values of the cell
r1 vctrl series {2k*rfac}
racq series bottom {50k*rfac}
c1 bottom vss {0.5p*cfac}
c2 vctrl vss {10f*cfac}

* switches
bacq series bottom I = V(series,bottom)*gon*(1 - sg((V(acq,vss) - V(vdd,vss)/2)/vw))
bhold vctrl vhold I = V(vctrl,vhold)*gon*sg((V(hold,vss) - V(vdd,vss)/2)/vw)
.ends lpf
