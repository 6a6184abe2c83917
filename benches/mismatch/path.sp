path skew and trim range: ref_ra to ref_pfd through the replica, ra to div through the trim
.include ../../circuits/refbuf.sp
.include ../../circuits/raswitch.sp
.include ../../circuits/trim.sp
.include ../../circuits/outbuf.sp
.param tref=0.275n tcode64=0.16n tcode127=0.5n tgate=0.32n stop=1.03n tmax=2p
.csparam stop={stop}
.csparam tmax={tmax}

vsupply vdd 0 {vdd}

* reference edge through 200 ohm, and the loads of ref_pg
* ref_ra rises between a rising and a falling ra edge at every corner. Where the two met across the
* open switch, the coupling shifted the replica and ngspice stopped with a time step too small.
vref refsrc 0 pwl(0 0 {tref-7.5p} 0 {tref+7.5p} {vdd})
rref refsrc refin 200
xrefbuf refin ref_pfd ref_pg ref_ra vdd 0 refbuf
Npgp pgin ref_pg vdd vdd pmos_slvt nfin=2 l=20n
Npgn pgin ref_pg 0 0 nmos_slvt nfin=2 l=20n
Nbp biasck ref_pg vdd vdd pmos_slvt nfin=6 l=20n
Nbn biasck ref_pg 0 0 nmos_rvt nfin=2 l=20n

* ring edges at 4 GHz
* A source with the slow edge of a starved stage drives copies of the ring's fixed stages f1 and
* f2, so ra has the ring's own edge. ra carries f3 with the first starved stage's gates, the tap
* buffer and the open realignment switch.
vring ringsrc 0 pulse(0 {vdd} 20p 40p 40p 85p 250p)
rring ringsrc r4 200
Nf1p r5 r4 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as vco Nf1p
Nf1n r5 r4 0 0 nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as vco Nf1n
Nf2p ra r5 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as vco Nf2p
Nf2n ra r5 0 0 nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as vco Nf2n
Nf3p r7 ra vdd vdd pmos_slvt nfin=10 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(10),1)} $ as vco Nf3p
Nf3n r7 ra 0 0 nmos_slvt nfin=10 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(10),1)} $ as vco Nf3n
Nsg1p r1 r7 vdd vdd pmos_slvt nfin=24 l=40n
Nsg1n r1 r7 0 0 nmos_slvt nfin=24 l=40n
xraswitch ref_ra ra pulse pulse_b vdd 0 raswitch
vpulse pulse 0 0
vpulse_b pulse_b 0 {vdd}

* tap buffer of the vco, device for device, then the outbuf and the trim
Nt1p tb ra vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ as vco Nt1p
Nt1n tb ra 0 0 nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ as vco Nt1n
Nt2p tap tb vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as vco Nt2p
Nt2n tap tb 0 0 nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as vco Nt2n
xout tap clkout vdd 0 outbuf
croot clkout 0 20f
xtrim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd 0 trim

* trim code 0 from the start, 64 from tcode64 and 127 from tcode127
vt6 t6src 0 pwl(0 0 {tcode64} 0 {tcode64+20p} {vdd})
vt50 t50src 0 pwl(0 0 {tcode127} 0 {tcode127+20p} {vdd})
rt6 t6src trim6 1k
rt5 t50src trim5 1k
rt4 t50src trim4 1k
rt3 t50src trim3 1k
rt2 t50src trim2 1k
rt1 t50src trim1 1k
rt0 t50src trim0 1k

* divider on dclk: the counter's clock gates and its output gate, device for device
* The counter's enable xb comes from a source, low over the one dclk edge at code 64 that is
* timed, so that div rises there alone.
* dload carries the wire loads of the nine nets that the clock gates drive, as in the replica.
Ndlp dload dclk vdd vdd pmos_rvt nfin=7 l=20n
Ndln dload dclk 0 0 nmos_rvt nfin=8 l=20n
Noga dclkb dclk vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ as divider Noga
Nogb dclkb dclk 0 0 nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ as divider Nogb
Nogc div dclkb ogu1 vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as divider Nogc
Nogd ogu1 xb vdd vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ as divider Nogd
Noge div dclkb 0 0 nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ as divider Noge
Nogf div xb 0 0 nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ as divider Nogf
vxb xbsrc 0 pwl(0 {vdd} {tgate} {vdd} {tgate+20p} 0 {tgate+250p} 0 {tgate+270p} {vdd})
rxb xbsrc xb 1k

* pfd inputs on ref_pfd and div, and the sign detector's clock gates on ref_pfd
Nrpp rpin ref_pfd vdd vdd pmos_rvt nfin=7 l=20n
Nrpn rpin ref_pfd 0 0 nmos_rvt nfin=6 l=20n
Ndvp dvin div vdd vdd pmos_rvt nfin=1 l=20n
Ndvn dvin div 0 0 nmos_rvt nfin=3 l=20n

* the release block's clock input on ref_pfd and the inverter behind it
Nrkp rkin ref_pfd vdd vdd pmos_slvt nfin=1 l=20n
Nrkn rkin ref_pfd 0 0 nmos_slvt nfin=1 l=20n
Nrcp rck rkin vdd vdd pmos_slvt nfin=2 l=20n
Nrcn rck rkin 0 0 nmos_slvt nfin=2 l=20n

* wire loads
cw_refin refin 0 {0.15f*wire}
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_ref_pg ref_pg 0 {0.15f*wire}
cw_ref_ra ref_ra 0 {0.15f*wire}
cw_r5 r5 0 {0.15f*wire}
cw_ra ra 0 {0.15f*wire}
cw_r7 r7 0 {0.15f*wire}
cw_tb tb 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_dload dload 0 {1.35f*wire}
cw_dclkb dclkb 0 {0.15f*wire}
cw_ogu1 ogu1 0 {0.15f*wire}
cw_div div 0 {0.15f*wire}
cw_rkin rkin 0 {0.15f*wire}

* The bench runs a seed again with gear where trap stops with a time step too small. rshunt,
* because without it the operating point at ff fails every stepping method.
.option method=trap klu rshunt=1e10
.control
tran 0.5p $&stop 0 $&tmax
wrdata path.txt v(ra) v(tap) v(dclk) v(div) v(ref_ra) v(ref_pfd)
rusage time
.endc
.end
