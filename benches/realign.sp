realign bench: ring edge pulled by one realignment pulse
.include ../circuits/refbuf.sp
.include ../circuits/pulsegen.sp
.include ../circuits/raswitch.sp
.include ../circuits/vco.sp
.include ../circuits/trim.sp
.include ../circuits/outbuf.sp
.param b4=1 b3=0 b2=0 b1=0 b0=0 vc=0.5 refdelay=2.6n raen=0 stop=4.2n tmax=1p

* realignment path and ring
xrefbuf refin ref_pfd ref_pg ref_ra vdd 0 refbuf
xpulsegen ref_pg ra_en pulse pulse_b vdd 0 pulsegen
xraswitch ref_ra ra pulse pulse_b vdd 0 raswitch
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco

* next stages on tap, dclk, ref_pfd and ref_pg
xtrim tap vdd 0 0 0 0 0 0 dclk vdd 0 trim
xout tap clkout vdd 0 outbuf
croot clkout 0 20f
cdclk dclk 0 1f
Npp pfdin ref_pfd vdd vdd pmos_rvt nfin=1 l=20n
Npn pfdin ref_pfd 0 0 nmos_rvt nfin=3 l=20n
Nsp sdin ref_pfd vdd vdd pmos_rvt nfin=4 l=20n
Nsn sdin ref_pfd 0 0 nmos_rvt nfin=4 l=20n

* top-level wire loads
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_ref_pg ref_pg 0 {0.15f*wire}
cw_ref_ra ref_ra 0 {0.15f*wire}
cw_pulse pulse 0 {0.15f*wire}
cw_pulse_b pulse_b 0 {0.15f*wire}
cw_ra ra 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_vctrl vctrl 0 {0.15f*wire}
cw_ib_vco ib_vco 0 {0.15f*wire}
cw_pfdin pfdin 0 {0.15f*wire}
cw_sdin sdin 0 {0.15f*wire}

* supply and codes
* vctrl comes from a source through the filter's series resistor.
vsupply vdd 0 {vdd}
vctl vctlsrc 0 {vc*vdd}
rctl vctlsrc vctrl {4k*rfac}

* ib_vco source
* A resistor from the supply gives about 10 uA at tt. The bench swaps this group for the bias
* block, which then also takes the load of ref_pg in place of the inverter.
rib vdd ib_vco {40k*rfac}
Nbp biasck ref_pg vdd vdd pmos_slvt nfin=6 l=20n
Nbn biasck ref_pg 0 0 nmos_rvt nfin=2 l=20n
cw_biasck biasck 0 {0.15f*wire}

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

* the reference starts high and falls 2 ns before its realigning edge at refdelay, so the
* pulsegen latch takes ra_en on that falling edge. ra_en rises after the start-up transient.
vref refsrc 0 pulse({vdd} 0 {refdelay-2n} 15p 15p 1985p 4n)
rref refsrc refin 200
ven ensrc 0 pwl(0 0 0.3n 0 0.315n {raen*vdd})
ren ensrc ra_en 1k

* the transient starts from zero without an operating point, because the operating point
* of the ring falls back to gmin stepping, which warns of a singular matrix on the devices'
* thermal nodes. ra starts high so that the ring leaves its balance point at once.
.ic v(ra)={vdd}
.option method=trap
.tran 0.5p {stop} 0 {tmax} uic
.control
run
wrdata realign.txt v(ra) v(ref_ra) v(pulse)
let mid = v(vdd)[0]*0.5
meas tran period trig v(ra) val=$&mid rise=1 td=1.2n targ v(ra) val=$&mid rise=3 td=1.2n
let ring_ghz = 2e-9/period
echo "ring_ghz = $&ring_ghz"
let wire_seen = v(wirecheck)[0]
echo "wire_seen = $&wire_seen"
rusage time
.endc
.end
