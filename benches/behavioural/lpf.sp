.subckt lpf vctrl vhold hold acq vdd vss
.param gon=10m vw=0.04
.func sg(u) {0.5+0.5*tanh(u)}

* filter
r1 vctrl series {4k*rfac}
racq series bottom {8k*rfac}
c1 bottom vss {1.5p*cfac}
c2 vctrl vss {0.2p*cfac}

* switches
bacq series bottom I = V(series,bottom)*gon*(1 - sg((V(acq,vss) - V(vdd,vss)/2)/vw))
bhold vctrl vhold I = V(vctrl,vhold)*gon*sg((V(hold,vss) - V(vdd,vss)/2)/vw)
.ends lpf
