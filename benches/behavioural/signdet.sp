.subckt signdet up dn ref_pfd sign win vdd vss
.param window=22p vw=0.04 ta=1p tq=5p ro=500
.func sg(u) {0.5+0.5*tanh(u)}
bup uplevel vss V = sg((V(up,vss) - V(vdd,vss)/2)/vw)
bdn dnlevel vss V = sg((V(dn,vss) - V(vdd,vss)/2)/vw)
bclock clock vss V = sg((V(ref_pfd,vss) - V(vdd,vss)/2)/vw)
bboth both vss V = sg((V(up,vss) - 0.7*V(vdd,vss))/vw)*sg((V(dn,vss) - 0.7*V(vdd,vss))/vw)
bidle idle vss V = sg((0.3*V(vdd,vss) - V(up,vss))/vw)*sg((0.3*V(vdd,vss) - V(dn,vss))/vw)

* arbiter
* It rests at the middle while both requests are below 30 % of vdd, is pushed by the first
* request and regenerates once both are in, so any lead decides it and a tie is metastable.
* The decisions are taken only while both requests are above 70 % of vdd, so the rest and
* the decision never overlap.
barbiter vss arbiter I = 1p*(V(uplevel)*(1 - V(dnlevel))*(1 - V(arbiter))
+ - V(dnlevel)*(1 - V(uplevel))*V(arbiter) + V(idle)*(0.5 - V(arbiter))
+ + V(uplevel)*V(dnlevel)*(sg((V(arbiter) - 0.5)/0.02) - V(arbiter)))/ta
carbiter arbiter vss 1p
rarbiter arbiter vss 1meg

* lead timer, running while exactly one request is high
blead vss lead I = 1p*(1e10*min(1, time*1e12)*(V(uplevel) + V(dnlevel) - 2*V(uplevel)*V(dnlevel))*(1 - V(lead)/100)
+ - V(idle)*V(lead)/3p)
clead lead vss 1p
rlead lead vss 1meg

* decisions, taken while both requests are high
bsigndecision vss signdecision I = 1p*V(both)*(V(arbiter) - V(signdecision))/tq
bwindecision vss windecision I = 1p*V(both)*(sg((V(lead) - window/100p)/0.01) - V(windecision))/tq
csigndecision signdecision vss 1p
cwindecision windecision vss 1p
rsigndecision signdecision vss 1meg
rwindecision windecision vss 1meg

* retimed on the falling edge of ref_pfd
bsignmaster vss signmaster I = 1p*V(clock)*(V(signdecision) - V(signmaster))/tq
bsignslave vss signslave I = 1p*(1 - V(clock))*(V(signmaster) - V(signslave))/tq
bwinmaster vss winmaster I = 1p*V(clock)*(V(windecision) - V(winmaster))/tq
bwinslave vss winslave I = 1p*(1 - V(clock))*(V(winmaster) - V(winslave))/tq
csignmaster signmaster vss 1p
csignslave signslave vss 1p
cwinmaster winmaster vss 1p
cwinslave winslave vss 1p
rsignmaster signmaster vss 1meg
rsignslave signslave vss 1meg
rwinmaster winmaster vss 1meg
rwinslave winslave vss 1meg

* outputs
bsigndrive signdrive vss V = V(vdd,vss)*V(signslave)
bwindrive windrive vss V = V(vdd,vss)*V(winslave)
rsigndrive signdrive sign {ro}
rwindrive windrive win {ro}
.ends signdet
