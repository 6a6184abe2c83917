reference buffer: slope of every node on the rising ref_ra edge, then its noise with refin high
.include ../../circuits/refbuf.sp
.include ../../circuits/pulsegen.sp
.include ../../circuits/raswitch.sp

vsupply vdd 0 {vdd}

* refin rises at 0.5 ns with a 15 ps edge through 200 ohm, after the buffer has settled from zero
* (uic), because its operating point with refin low fails at ff
* The source resistor is noiseless, because the reference input's own noise is an assumption
* of the specification's kind and enters the model apart from this figure.
vin insrc 0 dc 0 ac 1 pwl(0 0 0.5n 0 0.515n {vdd})
rin insrc refin 200 noisy=0
xrefbuf refin ref_pfd ref_pg ref_ra vdd 0 refbuf

* loads: the pulse generator and the bias switch on ref_pg, the open switch on ref_ra
* Realignment is off, so the switch is open and ra, the ring node behind it, is held.
* ref_pfd carries about the gates of the pfd and the sign detector; it does not load ref_ra.
ven ra_en 0 0
xpulsegen ref_pg ra_en pulse pulse_b vdd 0 pulsegen
xraswitch ref_ra ra pulse pulse_b vdd 0 raswitch
vra ra 0 {vdd/2}
Nbp biasck ref_pg vdd vdd pmos_slvt nfin=6 l=20n
Nbn biasck ref_pg 0 0 nmos_rvt nfin=2 l=20n
cpfd ref_pfd 0 1f

* wire loads
cw_refin refin 0 {0.15f*wire}
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_ref_pg ref_pg 0 {0.15f*wire}
cw_ref_ra ref_ra 0 {0.15f*wire}
cw_pulse pulse 0 {0.15f*wire}
cw_pulse_b pulse_b 0 {0.15f*wire}
cw_biasck biasck 0 {0.15f*wire}

* .noise runs on the sparse solver, because KLU breaks it. The operating point goes straight to
* gmin stepping, with 1 Tohm from every node to ground.
.option sparse rshunt=1e12 noopiter method=trap
.control
tran 0.25p 1.2n 0 0.5p uic
wrdata edge.txt v(xrefbuf.refin_b) v(xrefbuf.ramp) v(xrefbuf.ra_b) v(xrefbuf.ra_d) v(ref_ra)
let supply = v(vdd)[0]
set supply = "$&supply"
alter vin dc = $supply
noise v(xrefbuf.refin_b) vin dec 10 1e6 1e12
echo "noise_0 = $&onoise_total"
noise v(xrefbuf.ramp) vin dec 10 1e6 1e12
echo "noise_1 = $&onoise_total"
noise v(xrefbuf.ra_b) vin dec 10 1e6 1e12
echo "noise_2 = $&onoise_total"
noise v(xrefbuf.ra_d) vin dec 10 1e6 1e12
echo "noise_3 = $&onoise_total"
noise v(ref_ra) vin dec 10 1e6 1e12
echo "noise_4 = $&onoise_total"
rusage time
.endc
.end
