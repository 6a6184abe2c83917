pfd bench: reset pulse, pulse widths and dead zone, loaded by the cp and the signdet
.include ../circuits/pfd.sp
.include ../circuits/signdet.sp
.include ../circuits/cp.sp

.param tref=4n tfirst=1n edge=15p

* supply ramp
* The pfd and the signdet hold state on dynamic nodes, which leaves the operating point
* undefined. The supply ramps up from zero instead and the transient starts there (uic).
vsupply vdd 0 pwl(0 0 200p {vdd})

* reference, 250 MHz through 200 ohm
vref ref_src 0 pulse(0 {vdd} {tfirst-edge/2} {edge} {edge} {tref/2-edge} {tref})
rref ref_src ref_pfd 200

* divider edges, one phase error a period
* error (ps) by period: 0 0 +30 -30 +2 -2 +1 -1 +0.5 -0.5 +0.25 -0.25, then 0 0 +20
vdiv div_src 0 pwl(0 0
+ {tfirst+0*tref-edge/2} 0 {tfirst+0*tref+edge/2} {vdd} {tfirst+0.5*tref-edge/2} {vdd} {tfirst+0.5*tref+edge/2} 0
+ {tfirst+1*tref-edge/2} 0 {tfirst+1*tref+edge/2} {vdd} {tfirst+1.5*tref-edge/2} {vdd} {tfirst+1.5*tref+edge/2} 0
+ {tfirst+2*tref+30p-edge/2} 0 {tfirst+2*tref+30p+edge/2} {vdd} {tfirst+2.5*tref-edge/2} {vdd} {tfirst+2.5*tref+edge/2} 0
+ {tfirst+3*tref-30p-edge/2} 0 {tfirst+3*tref-30p+edge/2} {vdd} {tfirst+3.5*tref-edge/2} {vdd} {tfirst+3.5*tref+edge/2} 0
+ {tfirst+4*tref+2p-edge/2} 0 {tfirst+4*tref+2p+edge/2} {vdd} {tfirst+4.5*tref-edge/2} {vdd} {tfirst+4.5*tref+edge/2} 0
+ {tfirst+5*tref-2p-edge/2} 0 {tfirst+5*tref-2p+edge/2} {vdd} {tfirst+5.5*tref-edge/2} {vdd} {tfirst+5.5*tref+edge/2} 0
+ {tfirst+6*tref+1p-edge/2} 0 {tfirst+6*tref+1p+edge/2} {vdd} {tfirst+6.5*tref-edge/2} {vdd} {tfirst+6.5*tref+edge/2} 0
+ {tfirst+7*tref-1p-edge/2} 0 {tfirst+7*tref-1p+edge/2} {vdd} {tfirst+7.5*tref-edge/2} {vdd} {tfirst+7.5*tref+edge/2} 0
+ {tfirst+8*tref+0.5p-edge/2} 0 {tfirst+8*tref+0.5p+edge/2} {vdd} {tfirst+8.5*tref-edge/2} {vdd} {tfirst+8.5*tref+edge/2} 0
+ {tfirst+9*tref-0.5p-edge/2} 0 {tfirst+9*tref-0.5p+edge/2} {vdd} {tfirst+9.5*tref-edge/2} {vdd} {tfirst+9.5*tref+edge/2} 0
+ {tfirst+10*tref+0.25p-edge/2} 0 {tfirst+10*tref+0.25p+edge/2} {vdd} {tfirst+10.5*tref-edge/2} {vdd} {tfirst+10.5*tref+edge/2} 0
+ {tfirst+11*tref-0.25p-edge/2} 0 {tfirst+11*tref-0.25p+edge/2} {vdd} {tfirst+11.5*tref-edge/2} {vdd} {tfirst+11.5*tref+edge/2} 0
+ {tfirst+12*tref-edge/2} 0 {tfirst+12*tref+edge/2} {vdd} {tfirst+12.5*tref-edge/2} {vdd} {tfirst+12.5*tref+edge/2} 0
+ {tfirst+13*tref-edge/2} 0 {tfirst+13*tref+edge/2} {vdd} {tfirst+13.5*tref-edge/2} {vdd} {tfirst+13.5*tref+edge/2} 0
+ {tfirst+14*tref+20p-edge/2} 0 {tfirst+14*tref+20p+edge/2} {vdd} {tfirst+14.5*tref-edge/2} {vdd} {tfirst+14.5*tref+edge/2} 0)
rdiv div_src div 200
* rst high over periods 12 and 13, released 100 ps after the reference edge of period 13
vrst rst_src 0 pwl(0 0 {tfirst+11.6*tref} 0 {tfirst+11.6*tref+edge} {vdd} {tfirst+13*tref+100p-edge/2} {vdd} {tfirst+13*tref+100p+edge/2} 0)
rrst rst_src rst 200

* detector under test
xpfd ref_pfd div rst up up_b dn dn_b vdd 0 pfd

* its loads: the charge pump at code 10 and the sign detector
iib vdd ib 5u
vcp_en cp_en 0 {vdd}
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0
vvctrl vctrl 0 {vdd/2}
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib vctrl vdd 0 cp
xsigndet up dn ref_pfd sign win vdd 0 signdet

* logic inputs on sign and win
Nsl sign_in sign vdd vdd pmos_rvt nfin=1 l=20n
Nsn sign_in sign 0 0 nmos_rvt nfin=1 l=20n
Nwl win_in win vdd vdd pmos_rvt nfin=1 l=20n
Nwn win_in win 0 0 nmos_rvt nfin=1 l=20n

* wire loads
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_div div 0 {0.15f*wire}
cw_rst rst 0 {0.15f*wire}
cw_up up 0 {0.15f*wire}
cw_up_b up_b 0 {0.15f*wire}
cw_dn dn 0 {0.15f*wire}
cw_dn_b dn_b 0 {0.15f*wire}
cw_sign sign 0 {0.15f*wire}
cw_win win 0 {0.15f*wire}
cw_sign_in sign_in 0 {0.15f*wire}
cw_win_in win_in 0 {0.15f*wire}

.control
option method=trap
* The stop time sits off the 0.5 ps grid of the source corners, so the last step is never a sliver.
tran 0.5p 60.40037n 0 1p uic
meas tran vfinal find v(vdd) at=2n
let vh = 0.5*vfinal

* edges of every period, at the pins
let nper = 12
let tr = vector(nper)
let td = vector(nper)
let ur = vector(nper)
let uf = vector(nper)
let dr = vector(nper)
let df = vector(nper)
let ubf = vector(nper)
let ubr = vector(nper)
let dbf = vector(nper)
let dbr = vector(nper)
let k = 1
while k < nper
  let tstart = 1n + 4n*k - 0.5n
  meas tran t_ref when v(ref_pfd)=$&vh rise=1 td=$&tstart
  meas tran t_div when v(div)=$&vh rise=1 td=$&tstart
  meas tran t_ur when v(up)=$&vh rise=1 td=$&tstart
  meas tran t_uf when v(up)=$&vh fall=1 td=$&tstart
  meas tran t_dr when v(dn)=$&vh rise=1 td=$&tstart
  meas tran t_df when v(dn)=$&vh fall=1 td=$&tstart
  meas tran t_ubf when v(up_b)=$&vh fall=1 td=$&tstart
  meas tran t_ubr when v(up_b)=$&vh rise=1 td=$&tstart
  meas tran t_dbf when v(dn_b)=$&vh fall=1 td=$&tstart
  meas tran t_dbr when v(dn_b)=$&vh rise=1 td=$&tstart
  let tr[k] = t_ref
  let td[k] = t_div
  let ur[k] = t_ur
  let uf[k] = t_uf
  let dr[k] = t_dr
  let df[k] = t_df
  let ubf[k] = t_ubf
  let ubr[k] = t_ubr
  let dbf[k] = t_dbf
  let dbr[k] = t_dbr
  let k = k + 1
end
let err_ps = (td - tr)*1e12
let upw_ps = (uf - ur)*1e12
let dnw_ps = (df - dr)*1e12

* zero error
let reset_ps = (min(uf[1], df[1]) - max(ur[1], dr[1]))*1e12
let delay_ps = (ur[1] - tr[1])*1e12
let up_minus_dn_ps = (ur[1] - dr[1])*1e12
let up_b_skew_rise_ps = (ubf[1] - ur[1])*1e12
let up_b_skew_fall_ps = (ubr[1] - uf[1])*1e12
let dn_b_skew_rise_ps = (dbf[1] - dr[1])*1e12
let dn_b_skew_fall_ps = (dbr[1] - df[1])*1e12
let width_offset_ps = upw_ps[1] - dnw_ps[1]
echo "reset_ps = $&reset_ps"
echo "width_offset_ps = $&width_offset_ps"
echo "delay_ps = $&delay_ps"
echo "up_minus_dn_ps = $&up_minus_dn_ps"
echo "up_b_skew_rise_ps = $&up_b_skew_rise_ps"
echo "up_b_skew_fall_ps = $&up_b_skew_fall_ps"
echo "dn_b_skew_rise_ps = $&dn_b_skew_rise_ps"
echo "dn_b_skew_fall_ps = $&dn_b_skew_fall_ps"

* plus and minus 30 ps
let up_width_plus30_ps = upw_ps[2]
let dn_width_plus30_ps = dnw_ps[2]
let up_width_minus30_ps = upw_ps[3]
let dn_width_minus30_ps = dnw_ps[3]
echo "up_width_plus30_ps = $&up_width_plus30_ps"
echo "dn_width_plus30_ps = $&dn_width_plus30_ps"
echo "up_width_minus30_ps = $&up_width_minus30_ps"
echo "dn_width_minus30_ps = $&dn_width_minus30_ps"

* dead zone
* An error is clean when the change of the width difference from zero error follows the pin
* error within half of it and both pulses reach full swing. The figure is the smallest error that is clean in both directions,
* with every larger one clean too.
let min_clean_error_ps = 0
let still_clean = 1
let k = 4
while k < nper
  let tstart = 1n + 4n*k - 0.5n
  let tstop = tstart + 1n
  meas tran up_top max v(up) from=$&tstart to=$&tstop
  meas tran dn_top max v(dn) from=$&tstart to=$&tstop
  let gain = (upw_ps[k] - dnw_ps[k] - upw_ps[1] + dnw_ps[1])/err_ps[k]
  let full = (up_top gt 0.9*vfinal) * (dn_top gt 0.9*vfinal)
  let clean = (gain gt 0.5) * (gain lt 1.5) * full
  if clean eq 0
    let still_clean = 0
  end
  if still_clean eq 1
    let min_clean_error_ps = abs(err_ps[k])
  end
  let k = k + 1
end
if min_clean_error_ps eq 0
  echo "error: no tested phase error gives a clean one-sided pulse"
end
echo "min_clean_error_ps = $&min_clean_error_ps"

* clear while rst is high, and the first comparison after the release
let thold = 1n + 11.6*4n + 100p
let trelease = 1n + 13*4n + 100p
meas tran up_held max v(up) from=$&thold to=$&trelease
meas tran dn_held max v(dn) from=$&thold to=$&trelease
let rst_held_mv = max(up_held, dn_held)*1000
echo "rst_held_mv = $&rst_held_mv"
if rst_held_mv gt 100
  echo "error: the pfd was not held clear while rst was high"
end
let tstop14 = 1n + 14*4n - 0.5n
meas tran up_stale max v(up) from=$&trelease to=$&tstop14
meas tran dn_stale max v(dn) from=$&trelease to=$&tstop14
let stale = (up_stale gt vh) + (dn_stale gt vh)
if stale gt 0
  echo "error: up or dn was asserted between the release and the next edges"
end
let tstart = tstop14
meas tran t_ref when v(ref_pfd)=$&vh rise=1 td=$&tstart
meas tran t_div when v(div)=$&vh rise=1 td=$&tstart
meas tran t_ur when v(up)=$&vh rise=1 td=$&tstart
meas tran t_uf when v(up)=$&vh fall=1 td=$&tstart
meas tran t_dr when v(dn)=$&vh rise=1 td=$&tstart
meas tran t_df when v(dn)=$&vh fall=1 td=$&tstart
let release_err_ps = (t_div - t_ref)*1e12
let release_up_ps = (t_uf - t_ur)*1e12
let release_dn_ps = (t_df - t_dr)*1e12
echo "release_err_ps = $&release_err_ps"
echo "release_up_ps = $&release_up_ps"
echo "release_dn_ps = $&release_dn_ps"
if abs(release_up_ps - release_dn_ps - release_err_ps) gt 5
  echo "error: the first comparison after the release does not follow the phase error"
end
.endc
.end
