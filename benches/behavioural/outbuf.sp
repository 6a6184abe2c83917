.subckt outbuf tap clkout vdd vss
.param dout=12p tw=0.04 vw=0.04 tq=3p ro=200
.func sg(u) {0.5+0.5*tanh(u)}
blevel level vss V = sg((V(tap,vss) - V(vdd,vss)/2)/vw)

* delay
* Timers run at 1 V per 100 ps. In the operating point they rest at zero and the state
* follows its input, because the timers' settled values near 100 V keep the solver from
* converging.
crise rise vss 1p
cfall fall vss 1p
rrise rise vss 1meg
rfall fall vss 1meg
brise vss rise I = 1p*(1e10*min(1, time*1e12)*V(level)*(1 - V(rise)/100) - (1 - V(level))*V(rise)/3p)
bfall vss fall I = 1p*(1e10*min(1, time*1e12)*(1 - V(level))*(1 - V(fall)/100) - V(level)*V(fall)/3p)
cstate state vss 1p
rstate state vss 1meg
bstate vss state I = 1p*(V(level)*sg((V(rise) - dout/100p)/tw)*(1 - V(state))
+ - (1 - V(level))*sg((V(fall) - dout/100p)/tw)*V(state)
+ + (1 - min(1, time*1e12))*(V(level) - V(state)))/tq

* 20 fF clock root
bdrive drive vss V = V(vdd,vss)*V(state)
rdrive drive clkout {ro}
.ends outbuf
