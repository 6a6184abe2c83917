.subckt release div_rst ref_pfd rst vdd vss
.param delay=63p tw=0.04 vw=0.04 tf=4p tq=5p ro=200
.func sg(u) {0.5+0.5*tanh(u)}
bclock clock vss V = sg((V(ref_pfd,vss) - V(vdd,vss)/2)/vw)
bclear clear vss V = sg((V(div_rst,vss) - V(vdd,vss)/2)/vw)

* sampler on the falling edge, its data input high, and transfer on the rising edge
bsmaster vss smaster I = 1p*((1 - V(clear))*V(clock)*(1 - V(smaster)) - V(clear)*V(smaster))/tf
bsslave vss sslave I = 1p*((1 - V(clear))*(1 - V(clock))*(V(smaster) - V(sslave)) - V(clear)*V(sslave))/tf
btmaster vss tmaster I = 1p*((1 - V(clear))*(1 - V(clock))*(V(sslave) - V(tmaster)) - V(clear)*V(tmaster))/tf
btslave vss tslave I = 1p*((1 - V(clear))*V(clock)*(V(tmaster) - V(tslave)) - V(clear)*V(tslave))/tf
csmaster smaster vss 1p
csslave sslave vss 1p
ctmaster tmaster vss 1p
ctslave tslave vss 1p
rsmaster smaster vss 1meg
rsslave sslave vss 1meg
rtmaster tmaster vss 1meg
rtslave tslave vss 1meg

* delayed release, immediate assertion
* The timer runs at 1 V per 100 ps while the transfer stage is set and div_rst low, and rst falls
* once it passes the delay. The transfer stage adds about 7 ps, so rst falls 70 ps after ref_pfd as
* in the transistor cell at tt. In the operating point the timer rests at zero and run follows its input.
bgo go vss V = sg((V(tslave) - 0.5)/0.05)*(1 - V(clear))
cwait wait vss 1p
rwait wait vss 1meg
bwait vss wait I = 1p*(1e10*min(1, time*1e12)*V(go)*(1 - V(wait)/100) - (1 - V(go))*V(wait)/3p)
crun run vss 1p
rrun run vss 1meg
brun vss run I = 1p*(V(go)*sg((V(wait) - delay/100p)/tw)*(1 - V(run)) - (1 - V(go))*V(run)
+ + (1 - min(1, time*1e12))*(V(go) - V(run)))/tq
bdrive drive vss V = V(vdd,vss)*(1 - V(run))
rdrive drive rst {ro}
.ends release
