.subckt vwin vctrl refck vlow vhigh vdd vss
.param lowshare={14/56} highshare={43/56} vw=0.04 cw=0.002 tq=5p ro=500
.func sg(u) {0.5+0.5*tanh(u)}
bclock clock vss V = sg((V(refck,vss) - V(vdd,vss)/2)/vw)

* comparisons against fixed shares of vdd
blowcmp lowcmp vss V = sg((lowshare*V(vdd,vss) - V(vctrl,vss))/cw)
bhighcmp highcmp vss V = sg((V(vctrl,vss) - highshare*V(vdd,vss))/cw)

* taken on the falling edge of refck
blowmaster vss lowmaster I = 1p*V(clock)*(V(lowcmp) - V(lowmaster))/tq
blowslave vss lowslave I = 1p*(1 - V(clock))*(V(lowmaster) - V(lowslave))/tq
bhighmaster vss highmaster I = 1p*V(clock)*(V(highcmp) - V(highmaster))/tq
bhighslave vss highslave I = 1p*(1 - V(clock))*(V(highmaster) - V(highslave))/tq
clowmaster lowmaster vss 1p
clowslave lowslave vss 1p
chighmaster highmaster vss 1p
chighslave highslave vss 1p
rlowmaster lowmaster vss 1meg
rlowslave lowslave vss 1meg
rhighmaster highmaster vss 1meg
rhighslave highslave vss 1meg

* outputs
blowdrive lowdrive vss V = V(vdd,vss)*V(lowslave)
bhighdrive highdrive vss V = V(vdd,vss)*V(highslave)
rlowdrive lowdrive vlow {ro}
rhighdrive highdrive vhigh {ro}
.ends vwin
