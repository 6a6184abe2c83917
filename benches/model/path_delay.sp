path delays: ref_ra to ref_pfd through the replica, ra to div through the trim at code 64
.include ../../circuits/refbuf.sp
.include ../../circuits/pulsegen.sp
.include ../../circuits/raswitch.sp
.include ../../circuits/vco.sp
.include ../../circuits/trim.sp
.include ../../circuits/outbuf.sp
.include ../../circuits/divider.sp
.include ../../circuits/pfd.sp
.include ../../circuits/signdet.sp
.include ../../circuits/release.sp
.include ../../circuits/bias.sp
.param b4=1 b3=0 b2=1 b1=0 b0=0 vc=0.5 n4=0 n3=1 stop=5.6n tmax=1p

* reference path, realignment off
xrefbuf refin ref_pfd ref_pg ref_ra vdd 0 refbuf
xpulsegen ref_pg ra_en pulse pulse_b vdd 0 pulsegen
xraswitch ref_ra ra pulse pulse_b vdd 0 raswitch

* divider path at trim code 64
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco
xout tap clkout vdd 0 outbuf
croot clkout 0 20f
xtrim tap vdd 0 0 0 0 0 0 dclk vdd 0 trim
xdivider dclk nsel4 nsel3 0 0 0 div_rst div vdd 0 divider

* both paths end at the pfd, ref_pfd also at the sign detector
xpfd ref_pfd div div_rst up up_b dn dn_b vdd 0 pfd
xsigndet up dn ref_pfd sign win vdd 0 signdet

* the release block on ref_pfd, its rst loaded by the reset gates of the divider and the pfd
xrelease div_rst ref_pfd rst vdd 0 release
Nrlp rst_in rst vdd vdd pmos_rvt nfin=5 l=20n
Nrln rst_in rst 0 0 nmos_rvt nfin=9 l=20n

* bias switch gates on ref_pg
Nbp biasck ref_pg vdd vdd pmos_slvt nfin=6 l=20n
Nbn biasck ref_pg 0 0 nmos_rvt nfin=2 l=20n

* top-level wire loads
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_ref_pg ref_pg 0 {0.15f*wire}
cw_ref_ra ref_ra 0 {0.15f*wire}
cw_pulse pulse 0 {0.15f*wire}
cw_pulse_b pulse_b 0 {0.15f*wire}
cw_ra ra 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_div div 0 {0.15f*wire}
cw_rst rst 0 {0.15f*wire}
cw_rst_in rst_in 0 {0.15f*wire}
cw_up up 0 {0.15f*wire}
cw_up_b up_b 0 {0.15f*wire}
cw_dn dn 0 {0.15f*wire}
cw_dn_b dn_b 0 {0.15f*wire}
cw_vctrl vctrl 0 {0.15f*wire}
cw_ib_vco ib_vco 0 {0.15f*wire}
cw_biasck biasck 0 {0.15f*wire}

* ib_vco from the bias block, clocked by ref_pg and started from its own operating point (.ic
* lines added by the script), because the ring's input carries 40 pF and a start from zero would
* leave it far from its current for hundreds of nanoseconds
xbias ref_pg vdd 0 0 ib_vco ib_cp vhold vdd 0 bias
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n
cw_ib_cp ib_cp 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}

* supply and codes
* vctrl comes from a source through the filter's series resistor.
vsupply vdd 0 {vdd}
vctl vctlsrc 0 {vc*vdd}
rctl vctlsrc vctrl {4k*rfac}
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
vn4 n4src 0 {n4*vdd}
rn4 n4src nsel4 1k
vn3 n3src 0 {n3*vdd}
rn3 n3src nsel3 1k
ven ensrc 0 0
ren ensrc ra_en 1k

* 250 MHz reference rising at 2 ns + k 4 ns, divider and pfd released at 0.5 ns
vref refsrc 0 pulse(0 {vdd} 2n 15p 15p 1985p 4n)
rref refsrc refin 200
vrst rstsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.515n 0)
rrst rstsrc div_rst 1k

* the transient starts from zero without an operating point, because the operating point
* of the ring falls back to gmin stepping, which warns of a singular matrix on the devices'
* internal nodes. ra starts high so that the ring leaves its balance point at once.
* gear at a largest step of 1 ps, because at 2.5 ps trap and gear both stopped at ff with a time
* step too small on the fastest edges of the replica and the pfd
.ic v(ra)={vdd}
.option method=gear
.tran 0.5p {stop} 0 {tmax} uic
.control
run
wrdata path.txt v(ra) v(tap) v(dclk) v(div) v(ref_ra) v(ref_pfd)
rusage time
.endc
.end
