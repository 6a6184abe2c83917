ring at one band, vctrl from a source through the filter resistor
.include ../../circuits/vco.sp
.include ../../circuits/bias.sp
.include ../../circuits/trim.sp
.include ../../circuits/outbuf.sp
.include ../../circuits/raswitch.sp
.param b4=1 b3=0 b2=1 b1=0 b0=0 v1=0.25 v2=0.25 v3=0.25 t1=1n t2=2n stop=3n tmax=2p

* ring with its bias and next stages
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco
xbias refck vdd 0 0 ib_bias ib_cp vhold vdd 0 bias
vsense_ib ib_bias ib_vco 0
xtrim tap vdd 0 0 0 0 0 0 dclk vdd 0 trim
xout tap clkout vdd 0 outbuf
xswitch 0 ra 0 vdd vdd 0 raswitch

* loads of the next stages
cclk clkout 0 20f
cdclk dclk 0 1f
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n

* top-level wire loads
cw_ra ra 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_vctrl vctrl 0 {0.15f*wire}
cw_ib_vco ib_vco 0 {0.15f*wire}
cw_ib_cp ib_cp 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}

* supply and reference clock
vsupply vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 0.1n 15p 15p 1.985n 4n)
rref refsrc refck 200

* vctrl steps to v2 at t1 and to v3 at t2
vctl vctlsrc 0 pwl(0 {v1} {t1} {v1} {t1+10p} {v2} {t2} {v2} {t2+10p} {v3})
rctl vctlsrc vctrl {4k*rfac}

* band code
vband4 band4src 0 {b4*vdd}
rband4 band4src band4 1k
vband3 band3src 0 {b3*vdd}
rband3 band3src band3 1k
vband2 band2src 0 {b2*vdd}
rband2 band2src band2 1k
vband1 band1src 0 {b1*vdd}
rband1 band1src band1 1k
vband0 band0src 0 {b0*vdd}
rband0 band0src band0 1k

* wire value as the deck resolved it
vwire wirecheck 0 {wire}
rwire wirecheck 0 1meg

* The bias starts from its own operating point (.ic lines added with the parameters) and
* the ring from rest, as in the ring bench.
.option method=trap
.tran 1p {stop} 0 {tmax} uic
.control
run
wrdata ring.txt v(tap) v(vctrl) i(vsense_ib)
let wire_seen = v(wirecheck)[0]
echo "wire_seen = $&wire_seen"
rusage time
.endc
.end
