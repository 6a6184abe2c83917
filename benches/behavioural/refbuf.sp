.subckt refbuf refin ref_pfd ref_pg ref_ra vdd vss
.param dpg=10p dra=89p tra=3p dtap=10p dzero=4p dstep=1.8p dgate=8p tw=0.04 vw=0.04 tq=5p
.func sg(u) {0.5+0.5*tanh(u)}
cin refin vss 0.5f
binput input vss V = sg((V(refin,vss) - V(vdd,vss)/2)/vw)

* pulse generator clock
* Timers run at 1 V per 100 ps. In the operating point they rest at zero and the state
* follows its input, because the timers' settled values near 100 V keep the solver from
* converging.
bpgrise vss pgrise I = 1p*(1e10*min(1, time*1e12)*V(input)*(1 - V(pgrise)/100) - (1 - V(input))*V(pgrise)/3p)
bpgfall vss pgfall I = 1p*(1e10*min(1, time*1e12)*(1 - V(input))*(1 - V(pgfall)/100) - V(input)*V(pgfall)/3p)
bpgstate vss pgstate I = 1p*(V(input)*sg((V(pgrise) - dpg/100p)/tw)*(1 - V(pgstate))
+ - (1 - V(input))*sg((V(pgfall) - dpg/100p)/tw)*V(pgstate)
+ + (1 - min(1, time*1e12))*(V(input) - V(pgstate)))/tq
bpgdrive pgdrive vss V = V(vdd,vss)*V(pgstate)
rpgdrive pgdrive ref_pg 300
cpgrise pgrise vss 1p
cpgfall pgfall vss 1p
cpgstate pgstate vss 1p
rpgrise pgrise vss 1meg
rpgfall pgfall vss 1meg
rpgstate pgstate vss 1meg

* realignment edge
brarise vss rarise I = 1p*(1e10*min(1, time*1e12)*V(input)*(1 - V(rarise)/100) - (1 - V(input))*V(rarise)/3p)
brafall vss rafall I = 1p*(1e10*min(1, time*1e12)*(1 - V(input))*(1 - V(rafall)/100) - V(input)*V(rafall)/3p)
brastate vss rastate I = 1p*(V(input)*sg((V(rarise) - dra/100p)/tw)*(1 - V(rastate))
+ - (1 - V(input))*sg((V(rafall) - dra/100p)/tw)*V(rastate)
+ + (1 - min(1, time*1e12))*(V(input) - V(rastate)))/tra
bradrive radrive vss V = V(vdd,vss)*V(rastate)
rradrive radrive ref_ra 100
crarise rarise vss 1p
crafall rafall vss 1p
crastate rastate vss 1p
rrarise rarise vss 1meg
rrafall rafall vss 1meg
rrastate rastate vss 1meg

* replica of the tap buffer
btaplevel taplevel vss V = sg((V(ref_ra,vss) - V(vdd,vss)/2)/vw)
btaprise vss taprise I = 1p*(1e10*min(1, time*1e12)*V(taplevel)*(1 - V(taprise)/100) - (1 - V(taplevel))*V(taprise)/3p)
btapfall vss tapfall I = 1p*(1e10*min(1, time*1e12)*(1 - V(taplevel))*(1 - V(tapfall)/100) - V(taplevel)*V(tapfall)/3p)
btapstate vss tapstate I = 1p*(V(taplevel)*sg((V(taprise) - dtap/100p)/tw)*(1 - V(tapstate))
+ - (1 - V(taplevel))*sg((V(tapfall) - dtap/100p)/tw)*V(tapstate)
+ + (1 - min(1, time*1e12))*(V(taplevel) - V(tapstate)))/tq
btapdrive tapdrive vss V = V(vdd,vss)*V(tapstate)
rtapdrive tapdrive tap 200
ctap tap vss {0.15f*wire}
ctaprise taprise vss 1p
ctapfall tapfall vss 1p
ctapstate tapstate vss 1p
rtaprise taprise vss 1meg
rtapfall tapfall vss 1meg
rtapstate tapstate vss 1meg

* replica of the trim at code 32
btrimlevel trimlevel vss V = sg((V(tap,vss) - V(vdd,vss)/2)/vw)
btrimrise vss trimrise I = 1p*(1e10*min(1, time*1e12)*V(trimlevel)*(1 - V(trimrise)/100) - (1 - V(trimlevel))*V(trimrise)/3p)
btrimfall vss trimfall I = 1p*(1e10*min(1, time*1e12)*(1 - V(trimlevel))*(1 - V(trimfall)/100) - V(trimlevel)*V(trimfall)/3p)
btrimstate vss trimstate I = 1p*(V(trimlevel)*sg((V(trimrise) - (dzero + 32*dstep)/100p)/tw)*(1 - V(trimstate))
+ - (1 - V(trimlevel))*sg((V(trimfall) - (dzero + 32*dstep)/100p)/tw)*V(trimstate)
+ + (1 - min(1, time*1e12))*(V(trimlevel) - V(trimstate)))/tq
btrimdrive trimdrive vss V = V(vdd,vss)*V(trimstate)
rtrimdrive trimdrive dclk 200
cdclk dclk vss {0.15f*wire}
ctrimrise trimrise vss 1p
ctrimfall trimfall vss 1p
ctrimstate trimstate vss 1p
rtrimrise trimrise vss 1meg
rtrimfall trimfall vss 1meg
rtrimstate trimstate vss 1meg

* replica of the divider output gate, enable high
bgatelevel gatelevel vss V = sg((V(dclk,vss) - V(vdd,vss)/2)/vw)
bgaterise vss gaterise I = 1p*(1e10*min(1, time*1e12)*V(gatelevel)*(1 - V(gaterise)/100) - (1 - V(gatelevel))*V(gaterise)/3p)
bgatefall vss gatefall I = 1p*(1e10*min(1, time*1e12)*(1 - V(gatelevel))*(1 - V(gatefall)/100) - V(gatelevel)*V(gatefall)/3p)
bgatestate vss gatestate I = 1p*(V(gatelevel)*sg((V(gaterise) - dgate/100p)/tw)*(1 - V(gatestate))
+ - (1 - V(gatelevel))*sg((V(gatefall) - dgate/100p)/tw)*V(gatestate)
+ + (1 - min(1, time*1e12))*(V(gatelevel) - V(gatestate)))/tq
bgatedrive gatedrive vss V = V(vdd,vss)*V(gatestate)
rgatedrive gatedrive ref_pfd 200
cgaterise gaterise vss 1p
cgatefall gatefall vss 1p
cgatestate gatestate vss 1p
rgaterise gaterise vss 1meg
rgatefall gatefall vss 1meg
rgatestate gatestate vss 1meg
.ends refbuf
