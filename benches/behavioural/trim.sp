.subckt trim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd vss
* dzero puts code 64 at the 61.6 ps of the reference buffer stand-in's replica
.param dzero=38.56p dstep=0.36p tw=0.04 vw=0.04 tq=5p ro=200
.func sg(u) {0.5+0.5*tanh(u)}

* code
bcode code vss V = 64*sg((V(trim6,vss)-V(vdd,vss)/2)/vw) + 32*sg((V(trim5,vss)-V(vdd,vss)/2)/vw)
+ + 16*sg((V(trim4,vss)-V(vdd,vss)/2)/vw) + 8*sg((V(trim3,vss)-V(vdd,vss)/2)/vw) + 4*sg((V(trim2,vss)-V(vdd,vss)/2)/vw)
+ + 2*sg((V(trim1,vss)-V(vdd,vss)/2)/vw) + sg((V(trim0,vss)-V(vdd,vss)/2)/vw)
bdelay delay vss V = (dzero + dstep*V(code))/100p

* delay
* Each edge starts its own timer (1 V per 100 ps), so the delay holds only while it stays
* under half the clock period (about 84 ps at code 127, against 125 ps at 4 GHz). In the
* operating point the timers rest at zero and the state follows its input, because the
* timers' settled values near 100 V keep the solver from converging.
blevel level vss V = sg((V(tap,vss) - V(vdd,vss)/2)/vw)
crise rise vss 1p
cfall fall vss 1p
rrise rise vss 1meg
rfall fall vss 1meg
brise vss rise I = 1p*(1e10*min(1, time*1e12)*V(level)*(1 - V(rise)/100) - (1 - V(level))*V(rise)/3p)
bfall vss fall I = 1p*(1e10*min(1, time*1e12)*(1 - V(level))*(1 - V(fall)/100) - V(level)*V(fall)/3p)
cstate state vss 1p
rstate state vss 1meg
bstate vss state I = 1p*(V(level)*sg((V(rise) - V(delay))/tw)*(1 - V(state))
+ - (1 - V(level))*sg((V(fall) - V(delay))/tw)*V(state)
+ + (1 - min(1, time*1e12))*(V(level) - V(state)))/tq
bdrive drive vss V = V(vdd,vss)*V(state)
rdrive drive dclk {ro}
.ends trim
