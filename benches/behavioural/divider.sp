.subckt divider dclk n4 n3 n2 n1 n0 div_rst div vdd vss
.param dgate=8p tw=0.04 vw=0.04 tc=5p tq=5p ro=200
.func sg(u) {0.5+0.5*tanh(u)}

* ratio and controls
bratio ratio vss V = 16*sg((V(n4,vss)-V(vdd,vss)/2)/vw) + 8*sg((V(n3,vss)-V(vdd,vss)/2)/vw)
+ + 4*sg((V(n2,vss)-V(vdd,vss)/2)/vw) + 2*sg((V(n1,vss)-V(vdd,vss)/2)/vw)
+ + sg((V(n0,vss)-V(vdd,vss)/2)/vw)
bclock clock vss V = sg((V(dclk,vss) - V(vdd,vss)/2)/vw)
blow low vss V = sg((0.3*V(vdd,vss) - V(dclk,vss))/vw)
breset reset vss V = sg((V(div_rst,vss) - V(vdd,vss)/2)/vw)

* counter
* The count is a voltage (1 V a count). next loads count + 1 while dclk is below 30 % of vdd,
* wrapping from N to 1, and count takes next while dclk is above half vdd. The gap between
* the two thresholds keeps the phases from overlapping at any time step. Reset puts both at 0,
* so the first div edge is the Nth dclk rising edge after the release.
cnext next vss 1p
ccount count vss 1p
rnext next vss 1meg
rcount count vss 1meg
bnext vss next I = 1p*((1 - V(reset))*V(low)*((V(count) < V(ratio) - 0.5 ? floor(V(count) + 0.5) + 1 : 1) - V(next)) - V(reset)*V(next))/tc
bcount vss count I = 1p*((1 - V(reset))*V(clock)*(V(next) - V(count)) - V(reset)*V(count))/tc

* clock-gated output
* Timers run at 1 V per 100 ps. In the operating point they rest at zero and the state
* follows its input, because the timers' settled values near 100 V keep the solver from
* converging.
blevel level vss V = V(clock)*sg((V(next) - V(ratio) + 0.5)/0.05)
crise rise vss 1p
cfall fall vss 1p
rrise rise vss 1meg
rfall fall vss 1meg
brise vss rise I = 1p*(1e10*min(1, time*1e12)*V(level)*(1 - V(rise)/100) - (1 - V(level))*V(rise)/3p)
bfall vss fall I = 1p*(1e10*min(1, time*1e12)*(1 - V(level))*(1 - V(fall)/100) - V(level)*V(fall)/3p)
cstate state vss 1p
rstate state vss 1meg
bstate vss state I = 1p*(V(level)*sg((V(rise) - dgate/100p)/tw)*(1 - V(state))
+ - (1 - V(level))*sg((V(fall) - dgate/100p)/tw)*V(state)
+ + (1 - min(1, time*1e12))*(V(level) - V(state)))/tq
bdrive drive vss V = V(vdd,vss)*V(state)
rdrive drive div {ro}
.ends divider
