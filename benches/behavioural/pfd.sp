.subckt pfd ref_pfd div rst up up_b dn dn_b vdd vss
.param dreset=35p drelease=20p tw=0.04 vw=0.04 tf=4p tq=5p ro=200
.func sg(u) {0.5+0.5*tanh(u)}
bref refclock vss V = sg((V(ref_pfd,vss) - V(vdd,vss)/2)/vw)
bdiv divclock vss V = sg((V(div,vss) - V(vdd,vss)/2)/vw)
bhold hold vss V = sg((V(rst,vss) - V(vdd,vss)/2)/vw)
bclear clear vss V = 1 - (1 - V(pulse))*(1 - V(hold))

* flip-flops with the data input high
bupmaster vss upmaster I = 1p*((1 - V(clear))*(1 - V(refclock))*(1 - V(upmaster)) - V(clear)*V(upmaster))/tf
bupstate vss upstate I = 1p*((1 - V(clear))*V(refclock)*(V(upmaster) - V(upstate)) - V(clear)*V(upstate))/tf
bdnmaster vss dnmaster I = 1p*((1 - V(clear))*(1 - V(divclock))*(1 - V(dnmaster)) - V(clear)*V(dnmaster))/tf
bdnstate vss dnstate I = 1p*((1 - V(clear))*V(divclock)*(V(dnmaster) - V(dnstate)) - V(clear)*V(dnstate))/tf
cupmaster upmaster vss 1p
cupstate upstate vss 1p
cdnmaster dnmaster vss 1p
cdnstate dnstate vss 1p
rupmaster upmaster vss 1meg
rupstate upstate vss 1meg
rdnmaster dnmaster vss 1meg
rdnstate dnstate vss 1meg

* delayed reset
* The reset also waits drelease after both outputs have fallen, so that it never ends
* with a flip-flop half cleared. In the operating point its timers rest at zero and the
* reset follows both, to help the solver converge.
bboth both vss V = sg((V(upstate) - 0.5)/0.05)*sg((V(dnstate) - 0.5)/0.05)
brise vss rise I = 1p*(1e10*min(1, time*1e12)*V(both)*(1 - V(rise)/100) - (1 - V(both))*V(rise)/3p)
bfall vss fall I = 1p*(1e10*min(1, time*1e12)*(1 - V(both))*(1 - V(fall)/100) - V(both)*V(fall)/3p)
bpulse vss pulse I = 1p*(V(both)*sg((V(rise) - dreset/100p)/tw)*(1 - V(pulse))
+ - (1 - V(both))*sg((V(fall) - drelease/100p)/tw)*V(pulse)
+ + (1 - min(1, time*1e12))*(V(both) - V(pulse)))/tq
crise rise vss 1p
cfall fall vss 1p
cpulse pulse vss 1p
rrise rise vss 1meg
rfall fall vss 1meg
rpulse pulse vss 1meg

* outputs
bupdrive updrive vss V = V(vdd,vss)*V(upstate)
bupdrive_b updrive_b vss V = V(vdd,vss)*(1 - V(upstate))
bdndrive dndrive vss V = V(vdd,vss)*V(dnstate)
bdndrive_b dndrive_b vss V = V(vdd,vss)*(1 - V(dnstate))
rupdrive updrive up {ro}
rupdrive_b updrive_b up_b {ro}
rdndrive dndrive dn {ro}
rdndrive_b dndrive_b dn_b {ro}
.ends pfd
