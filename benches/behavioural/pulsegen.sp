.subckt pulsegen ref_pg ra_en pulse pulse_b vdd vss
.param dopen=47p width=50p tw=0.04 vw=0.04 tq=5p ro=200
.func sg(u) {0.5+0.5*tanh(u)}
bclock clock vss V = sg((V(ref_pg,vss) - V(vdd,vss)/2)/vw)
benable enable vss V = sg((V(ra_en,vss) - V(vdd,vss)/2)/vw)

* ra_en taken on the falling edge of ref_pg
bmaster vss master I = 1p*V(clock)*(V(enable) - V(master))/tq
bslave vss slave I = 1p*(1 - V(clock))*(V(master) - V(slave))/tq
cmaster master vss 1p
cslave slave vss 1p
rmaster master vss 1meg
rslave slave vss 1meg

* window timed from the rising edge
* The timer runs at 1 V per 100 ps. It is held at zero in the operating point, because its
* settled value near 100 V keeps the solver from converging.
bsince vss since I = 1p*(1e10*min(1, time*1e12)*V(clock)*(1 - V(since)/100) - (1 - V(clock))*V(since)/3p)
bwindow window vss V = V(slave)*V(clock)*sg((V(since) - dopen/100p)/tw)*sg(((dopen + width)/100p - V(since))/tw)
bstate vss state I = 1p*(V(window) - V(state))/tq
csince since vss 1p
cstate state vss 1p
rsince since vss 1meg
rstate state vss 1meg

* complementary outputs
bdrive drive vss V = V(vdd,vss)*V(state)
bdrive_b drive_b vss V = V(vdd,vss)*(1 - V(state))
rdrive drive pulse {ro}
rdrive_b drive_b pulse_b {ro}
.ends pulsegen
