.subckt vco vctrl ib band4 band3 band2 band1 band0 ra tap vdd vss
.param fzero=1.5g fstep=0.14g kvco=0.7g vlow=0.2 ibnom=10u rib=30k
.param pull=1.45 rout=2k sharp=3 settle=2g tw=0.04 vw=0.04 dtap=10p tq=5p ro=200
.func sg(u) {0.5+0.5*tanh(u)}

* bias input
rib ib vss {rib}

* frequency law
bband band vss V = 16*sg((V(band4,vss)-V(vdd,vss)/2)/vw) + 8*sg((V(band3,vss)-V(vdd,vss)/2)/vw)
+ + 4*sg((V(band2,vss)-V(vdd,vss)/2)/vw) + 2*sg((V(band1,vss)-V(vdd,vss)/2)/vw)
+ + sg((V(band0,vss)-V(vdd,vss)/2)/vw)
bfreq freq vss V = max(0.1, ((fzero + fstep*V(band))*V(ib,vss)/(ibnom*rib) + kvco*(V(vctrl,vss) - vlow))/1g)

* phase as a point on the unit circle
* The current drawn out of ra is fed back into the phase through a cosine weight, so that
* pulling ra moves the ring edge by about half its error, as the switch does to a ring.
cx x vss 1p
cy y vss 1p
rx x vss 1meg
ry y vss 1meg
brad radius vss V = sqrt(V(x)*V(x) + V(y)*V(y) + 1e-6)
bturn turn vss V = 6.2831853g*V(freq)*(1 - pull*V(wave,ra)/max(V(vdd,vss), 0.1)*V(x)/V(radius))
bx vss x I = 1p*(-V(turn)*V(y) + settle*(1 - V(radius))*V(x))
by vss y I = 1p*(V(turn)*V(x) + settle*(1 - V(radius))*V(y))
.ic v(x)=1 v(y)=0

* ring node
bwave wave vss V = V(vdd,vss)*sg(sharp*V(y)/V(radius))
rout wave ra {rout}

* tap buffer
* tap follows the phase (wave), not the pulled ra node. A tap from ra counted the ra crossing that
* the switch holds, which moved by nearly the whole error of an early edge while the phase moved by
* beta of it, so the divider hid an early ring from the pfd. In the transistor ring the held ra
* crossing is the ring's own transition.
* Timers run at 1 V per 100 ps. In the operating point they rest at zero and the state
* follows its input, because the timers' settled values near 100 V keep the solver from
* converging.
blevel level vss V = sg((V(wave,vss) - V(vdd,vss)/2)/vw)
crise rise vss 1p
cfall fall vss 1p
rrise rise vss 1meg
rfall fall vss 1meg
brise vss rise I = 1p*(1e10*min(1, time*1e12)*V(level)*(1 - V(rise)/100) - (1 - V(level))*V(rise)/3p)
bfall vss fall I = 1p*(1e10*min(1, time*1e12)*(1 - V(level))*(1 - V(fall)/100) - V(level)*V(fall)/3p)
cstate state vss 1p
rstate state vss 1meg
bstate vss state I = 1p*(V(level)*sg((V(rise) - dtap/100p)/tw)*(1 - V(state))
+ - (1 - V(level))*sg((V(fall) - dtap/100p)/tw)*V(state)
+ + (1 - min(1, time*1e12))*(V(level) - V(state)))/tq
bdrive drive vss V = V(vdd,vss)*V(state)
rdrive drive tap {ro}
.ends vco
