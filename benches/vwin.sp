* vwin: thresholds of vlow and vhigh, sampling edge, hold over the period, static current
.include ../circuits/vwin.sp

vsupply vdd 0 {vdd}
vwinsupply vddwin 0 {vdd}

* reference clock, 250 MHz with 15 ps edges through 200 ohm, falling at 3 ns and every 4 ns after
* It starts high, so that the comparators rest at the operating point instead of sitting on
* their metastable balance.
vrefck refs 0 pulse({vdd} 0 3n 15p 15p 1.985n 4n)
rrefck refs refck 200

* vctrl ramps at 2 mV a period across each threshold, up and down, through the loop filter's
* series resistor into its small capacitor. The pause at 15/56 lets vwin's input filters catch up
* after the fast step.
vramp ramp 0 pwl(0 {42*vdd/56} 14n {42*vdd/56} 64n {44*vdd/56} 114n {42*vdd/56} 124n {15*vdd/56}
+ 164n {15*vdd/56} 214n {13*vdd/56} 264n {15*vdd/56} 266n {15*vdd/56})
rramp ramp vctrl {2k*rfac}
cramp vctrl 0 {10f*cfac}

xvwin vctrl refck vlow vhigh vddwin 0 vwin

* other loads of ref_pg, the pulse generator's input and the bias's switches
Npgp pgin refck vdd vdd pmos_slvt nfin=2 l=20n
Npgn pgin refck 0 0 nmos_slvt nfin=2 l=20n
Nbp biasck refck vdd vdd pmos_slvt nfin=6 l=20n
Nbn biasck refck 0 0 nmos_rvt nfin=2 l=20n

* logic inputs on vlow and vhigh
Nlowp lowin vlow vdd vdd pmos_rvt nfin=1 l=20n
Nlown lowin vlow 0 0 nmos_rvt nfin=1 l=20n
Nhighp highin vhigh vdd vdd pmos_rvt nfin=1 l=20n
Nhighn highin vhigh 0 0 nmos_rvt nfin=1 l=20n
clow vlow 0 0.5f
chigh vhigh 0 0.5f

* wire loads
cw_refck refck 0 {0.15f*wire}
cw_vctrl vctrl 0 {0.15f*wire}
cw_vlow vlow 0 {0.15f*wire}
cw_vhigh vhigh 0 {0.15f*wire}
cw_pgin pgin 0 {0.15f*wire}
cw_biasck biasck 0 {0.15f*wire}
cw_lowin lowin 0 {0.15f*wire}
cw_highin highin 0 {0.15f*wire}

.option method=trap
.control
* ASAP7 needs steps of 2 ps here: at 5 ps the latches' regeneration stops the run with a
* time step too small.
tran 1p 266n 0 2p
let supply = v(vdd)[0]
let mid = supply/2

* thresholds, the mean of the crossings up and down, which cancels the input filter's lag
meas tran thighup when v(vhigh)=$&mid rise=1 td=5n
meas tran thighdn when v(vhigh)=$&mid fall=1 td=64n
meas tran tlowdn when v(vlow)=$&mid rise=1 td=124n
meas tran tlowup when v(vlow)=$&mid fall=1 td=214n
meas tran vhighup find v(vctrl) at=thighup
meas tran vhighdn find v(vctrl) at=thighdn
meas tran vlowdn find v(vctrl) at=tlowdn
meas tran vlowup find v(vctrl) at=tlowup

* delay from the falling reference edge before each output change
meas tran tfirst when v(refck)=$&mid fall=1
let delay_highup = thighup - (tfirst + floor((thighup - tfirst)/4n)*4n)
let delay_highdn = thighdn - (tfirst + floor((thighdn - tfirst)/4n)*4n)
let delay_lowdn = tlowdn - (tfirst + floor((tlowdn - tfirst)/4n)*4n)
let delay_lowup = tlowup - (tfirst + floor((tlowup - tfirst)/4n)*4n)

* outputs between their changes, each window spanning many edges of both kinds
let a = thighup - 0.5n
let b = thighup + 0.5n
let c = thighdn - 0.5n
let d = thighdn + 0.5n
meas tran highlow1 max v(vhigh) from=5n to=$&a
meas tran highhigh min v(vhigh) from=$&b to=$&c
meas tran highlow2 max v(vhigh) from=$&d to=266n
let a = tlowdn - 0.5n
let b = tlowdn + 0.5n
let c = tlowup - 0.5n
let d = tlowup + 0.5n
meas tran lowlow1 max v(vlow) from=5n to=$&a
meas tran lowhigh min v(vlow) from=$&b to=$&c
meas tran lowlow2 max v(vlow) from=$&d to=266n

* vwin's own supply current, averaged over four clocked periods
meas tran iclocked avg i(vwinsupply) from=144n to=160n

* kick of the comparators onto vctrl while the ramp rests
meas tran kickmax max v(vctrl) from=4n to=14n
meas tran kickmin min v(vctrl) from=4n to=14n

let vlow_threshold_v = (vlowup + vlowdn)/2
let vhigh_threshold_v = (vhighup + vhighdn)/2
let vlow_threshold_frac = vlow_threshold_v/supply
let vhigh_threshold_frac = vhigh_threshold_v/supply
let vlow_threshold_56ths = 56*vlow_threshold_frac
let vhigh_threshold_56ths = 56*vhigh_threshold_frac
let vlow_clear_of_vsearch_mv = (19*supply/56 - vlow_threshold_v)*1e3
let vhigh_clear_of_range_mv = (vhigh_threshold_v - 40*supply/56)*1e3
let filter_lag_mv = (vlowup - vlowdn + vhighup - vhighdn)/4*1e3
let sample_delay_min_ps = min(min(delay_lowup, delay_lowdn), min(delay_highup, delay_highdn))*1e12
let sample_delay_max_ps = max(max(delay_lowup, delay_lowdn), max(delay_highup, delay_highdn))*1e12
let droop = max(max(highlow1, highlow2), max(lowlow1, lowlow2))
let hold_droop_mv = max(droop, max(supply - highhigh, supply - lowhigh))*1e3
let clocked_ua = -iclocked*1e6
let vctrl_kick_uv = (kickmax - kickmin)*1e6

echo "vlow_threshold_v = $&vlow_threshold_v"
echo "vhigh_threshold_v = $&vhigh_threshold_v"
echo "vlow_threshold_frac = $&vlow_threshold_frac"
echo "vhigh_threshold_frac = $&vhigh_threshold_frac"
echo "vlow_threshold_56ths = $&vlow_threshold_56ths"
echo "vhigh_threshold_56ths = $&vhigh_threshold_56ths"
echo "vlow_clear_of_vsearch_mv = $&vlow_clear_of_vsearch_mv"
echo "vhigh_clear_of_range_mv = $&vhigh_clear_of_range_mv"
echo "filter_lag_mv = $&filter_lag_mv"
echo "sample_delay_min_ps = $&sample_delay_min_ps"
echo "sample_delay_max_ps = $&sample_delay_max_ps"
echo "hold_droop_mv = $&hold_droop_mv"
echo "clocked_ua = $&clocked_ua"
echo "vctrl_kick_uv = $&vctrl_kick_uv"

* static current with the clock stopped low (deciding) for 20 ns, then high (resting) for 20 ns
* The supply current is averaged over the last nanosecond of each, because trap integration
* leaves step-to-step ringing on the current of an ideal source.
alter @vrefck[pulse] = [ $&supply 0 3n 15p 15p 20n 100n ]
tran 1p 43n 0 2p
meas tran idecide avg i(vwinsupply) from=22n to=23n
meas tran irest avg i(vwinsupply) from=42n to=43n
let static_ua = -min(idecide, irest)*1e6
let static_deciding_ua = -idecide*1e6
let static_resting_ua = -irest*1e6
echo "static_ua = $&static_ua"
echo "static_deciding_ua = $&static_deciding_ua"
echo "static_resting_ua = $&static_resting_ua"
.endc
.end
