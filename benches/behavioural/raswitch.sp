.subckt raswitch ref_ra ra pulse pulse_b vdd vss
.param gon=0.5m vw=0.04
.func sg(u) {0.5+0.5*tanh(u)}

* transmission gate
bgate ref_ra ra I = V(ref_ra,ra)*gon/2*(sg((V(pulse,vss) - V(vdd,vss)/2)/vw) + 1 - sg((V(pulse_b,vss) - V(vdd,vss)/2)/vw))
cref ref_ra vss 0.3f
cra ra vss 0.3f
.ends raswitch
