pulsegen bench: realignment window around the ref_ra edge and ra_en sampling
.include ../circuits/refbuf.sp
.include ../circuits/pulsegen.sp
.include ../circuits/raswitch.sp

* reference path
xrefbuf refin ref_pfd ref_pg ref_ra vdd 0 refbuf
xpulsegen ref_pg ra_en pulse pulse_b vdd 0 pulsegen
xraswitch ref_ra ra pulse pulse_b vdd 0 raswitch

* ring node held low by a copy of the vco's second fixed stage, loaded by copies of the
* third fixed stage and the tap buffer input
Nfp ra hold vdd vdd pmos_slvt nfin=4 l=20n
Nfn ra hold 0 0 nmos_slvt nfin=4 l=20n
vhold hold 0 {vdd}
Nlp ring ra vdd vdd pmos_slvt nfin=10 l=20n
Nln ring ra 0 0 nmos_slvt nfin=10 l=20n
Ntp tapin ra vdd vdd pmos_slvt nfin=2 l=20n
Ntn tapin ra 0 0 nmos_slvt nfin=2 l=20n

* bias switch gates on ref_pg
Nbp biasck ref_pg vdd vdd pmos_slvt nfin=6 l=20n
Nbn biasck ref_pg 0 0 nmos_rvt nfin=2 l=20n

* pfd and signdet clock inputs on ref_pfd
Npp pfdin ref_pfd vdd vdd pmos_rvt nfin=1 l=20n
Npn pfdin ref_pfd 0 0 nmos_rvt nfin=3 l=20n
Nsp sdin ref_pfd vdd vdd pmos_rvt nfin=4 l=20n
Nsn sdin ref_pfd 0 0 nmos_rvt nfin=4 l=20n

* wire loads
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_ref_pg ref_pg 0 {0.15f*wire}
cw_ref_ra ref_ra 0 {0.15f*wire}
cw_pulse pulse 0 {0.15f*wire}
cw_pulse_b pulse_b 0 {0.15f*wire}
cw_ra ra 0 {0.15f*wire}
cw_ring ring 0 {0.15f*wire}
cw_tapin tapin 0 {0.15f*wire}
cw_sdin sdin 0 {0.15f*wire}
cw_biasck biasck 0 {0.15f*wire}
cw_pfdin pfdin 0 {0.15f*wire}

* 250 MHz reference, rising edges at 1 ns + k 4 ns
vsupply vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 1n 15p 15p 1985p 4n)
rref refsrc refin 200

* ra_en pattern: on mid-window at edge 2, off in the low phase after edge 4,
* on in the low phase before edge 7, off mid-window at edge 8
ven ensrc 0 pwl(0 0 5.08n 0 5.095n {vdd} 16n {vdd} 16.015n 0 24.5n 0 24.515n {vdd} 29.08n {vdd} 29.095n 0)
ren ensrc ra_en 1k

.control
option method=trap
tran 0.5p 36n 0 1p uic
let mid = v(vdd)[0]*0.5
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* window timing at edge 3
meas tran topen trig v(ref_ra) val=$&mid rise=1 td=8.5n targ v(pulse) val=$&mid rise=1 td=8.5n
meas tran tclose trig v(ref_ra) val=$&mid rise=1 td=8.5n targ v(pulse) val=$&mid fall=1 td=8.5n
meas tran topenb trig v(ref_ra) val=$&mid rise=1 td=8.5n targ v(pulse_b) val=$&mid fall=1 td=8.5n
meas tran tcloseb trig v(ref_ra) val=$&mid rise=1 td=8.5n targ v(pulse_b) val=$&mid rise=1 td=8.5n
meas tran tra trig v(refin) val=$&mid rise=1 td=8.5n targ v(ref_ra) val=$&mid rise=1 td=8.5n
let pulse_width_ps = (tclose - topen)*1e12
let pulse_lead_ps = -topen*1e12
let pulse_lag_ps = tclose*1e12
let skew_open = abs(topenb - topen)
let skew_close = abs(tcloseb - tclose)
compose skews values $&skew_open $&skew_close
let pulse_b_skew_ps = vecmax(skews)*1e12
let ref_ra_delay_ps = tra*1e12

* ref_ra rise at edge 6 with the window shut, and its level 20 ps after the edge at edge 3
meas tran trar trig v(ref_ra) val=$&low rise=1 td=20.5n targ v(ref_ra) val=$&high rise=1 td=20.5n
let ref_ra_rise_ps = trar*1e12
meas tran tref when v(ref_ra)=$&mid rise=1 td=8.5n
let tsample = tref + 20p
meas tran held find v(ref_ra) at=$&tsample
let ref_ra_held_mv = held*1e3

* window of the pulse cut by ra_en at edge 8
meas tran copen trig v(ref_ra) val=$&mid rise=1 td=28.5n targ v(pulse) val=$&mid rise=1 td=28.5n
meas tran cclose trig v(ref_ra) val=$&mid rise=1 td=28.5n targ v(pulse) val=$&mid fall=1 td=28.5n
let cut_width_ps = (cclose - copen)*1e12

* pulses over nine reference edges
let above = v(pulse) gt mid
let points = length(above)
let before = above[0,points-2]
let after = above[1,points-1]
let rising = after gt before
let pulses_counted = mean(rising)*length(rising)
let pulses_expected = 4

* largest level on pulse at the edges that must stay shut
meas tran peak2 max v(pulse) from=4.9n to=5.4n
meas tran peak6 max v(pulse) from=20.9n to=21.4n
meas tran peak7 max v(pulse) from=24.9n to=25.4n
meas tran peak9 max v(pulse) from=32.9n to=33.4n
compose peaks values $&peak2 $&peak6 $&peak7 $&peak9
let shut_peak_mv = vecmax(peaks)*1e3

echo "pulse_width_ps = $&pulse_width_ps"
echo "pulse_lead_ps = $&pulse_lead_ps"
echo "pulse_lag_ps = $&pulse_lag_ps"
echo "pulse_b_skew_ps = $&pulse_b_skew_ps"
echo "ref_ra_delay_ps = $&ref_ra_delay_ps"
echo "ref_ra_rise_ps = $&ref_ra_rise_ps"
echo "ref_ra_held_mv = $&ref_ra_held_mv"
echo "cut_width_ps = $&cut_width_ps"
echo "pulses_counted = $&pulses_counted"
echo "pulses_expected = $&pulses_expected"
echo "shut_peak_mv = $&shut_peak_mv"
.endc
.end
