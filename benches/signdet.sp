signdet bench: arbiter offset, window threshold and falling-edge retiming through the pfd
.include ../circuits/pfd.sp
.include ../circuits/signdet.sp
.include ../circuits/cp.sp

.param tref=4n tfirst=1n edge=15p

vsupply vdd 0 {vdd}

* reference, 250 MHz through 200 ohm
vref ref_src 0 pulse(0 {vdd} {tfirst-edge/2} {edge} {edge} {tref/2-edge} {tref})
rref ref_src ref_pfd 200

* divider edges, one phase error a period
* periods 1 to 10: -10 -3 -1 -0.5 +0.5 +1 +3 +10 +30 -30 ps
* periods 11 to 21: -1.5 to +1.5 ps, periods 22 to 32: back to -1.5 ps
* periods 33 to 43: +12 to +32 ps, periods 44 to 54: -12 to -32 ps, in 2 ps steps
vdiv div_src 0 pwl(0 0
+ {tfirst+0*tref-edge/2} 0 {tfirst+0*tref+edge/2} {vdd} {tfirst+0.5*tref-edge/2} {vdd} {tfirst+0.5*tref+edge/2} 0
+ {tfirst+1*tref-10p-edge/2} 0 {tfirst+1*tref-10p+edge/2} {vdd} {tfirst+1.5*tref-edge/2} {vdd} {tfirst+1.5*tref+edge/2} 0
+ {tfirst+2*tref-3p-edge/2} 0 {tfirst+2*tref-3p+edge/2} {vdd} {tfirst+2.5*tref-edge/2} {vdd} {tfirst+2.5*tref+edge/2} 0
+ {tfirst+3*tref-1p-edge/2} 0 {tfirst+3*tref-1p+edge/2} {vdd} {tfirst+3.5*tref-edge/2} {vdd} {tfirst+3.5*tref+edge/2} 0
+ {tfirst+4*tref-0.5p-edge/2} 0 {tfirst+4*tref-0.5p+edge/2} {vdd} {tfirst+4.5*tref-edge/2} {vdd} {tfirst+4.5*tref+edge/2} 0
+ {tfirst+5*tref+0.5p-edge/2} 0 {tfirst+5*tref+0.5p+edge/2} {vdd} {tfirst+5.5*tref-edge/2} {vdd} {tfirst+5.5*tref+edge/2} 0
+ {tfirst+6*tref+1p-edge/2} 0 {tfirst+6*tref+1p+edge/2} {vdd} {tfirst+6.5*tref-edge/2} {vdd} {tfirst+6.5*tref+edge/2} 0
+ {tfirst+7*tref+3p-edge/2} 0 {tfirst+7*tref+3p+edge/2} {vdd} {tfirst+7.5*tref-edge/2} {vdd} {tfirst+7.5*tref+edge/2} 0
+ {tfirst+8*tref+10p-edge/2} 0 {tfirst+8*tref+10p+edge/2} {vdd} {tfirst+8.5*tref-edge/2} {vdd} {tfirst+8.5*tref+edge/2} 0
+ {tfirst+9*tref+30p-edge/2} 0 {tfirst+9*tref+30p+edge/2} {vdd} {tfirst+9.5*tref-edge/2} {vdd} {tfirst+9.5*tref+edge/2} 0
+ {tfirst+10*tref-30p-edge/2} 0 {tfirst+10*tref-30p+edge/2} {vdd} {tfirst+10.5*tref-edge/2} {vdd} {tfirst+10.5*tref+edge/2} 0
+ {tfirst+11*tref-1.5p-edge/2} 0 {tfirst+11*tref-1.5p+edge/2} {vdd} {tfirst+11.5*tref-edge/2} {vdd} {tfirst+11.5*tref+edge/2} 0
+ {tfirst+12*tref-1p-edge/2} 0 {tfirst+12*tref-1p+edge/2} {vdd} {tfirst+12.5*tref-edge/2} {vdd} {tfirst+12.5*tref+edge/2} 0
+ {tfirst+13*tref-0.75p-edge/2} 0 {tfirst+13*tref-0.75p+edge/2} {vdd} {tfirst+13.5*tref-edge/2} {vdd} {tfirst+13.5*tref+edge/2} 0
+ {tfirst+14*tref-0.5p-edge/2} 0 {tfirst+14*tref-0.5p+edge/2} {vdd} {tfirst+14.5*tref-edge/2} {vdd} {tfirst+14.5*tref+edge/2} 0
+ {tfirst+15*tref-0.25p-edge/2} 0 {tfirst+15*tref-0.25p+edge/2} {vdd} {tfirst+15.5*tref-edge/2} {vdd} {tfirst+15.5*tref+edge/2} 0
+ {tfirst+16*tref-edge/2} 0 {tfirst+16*tref+edge/2} {vdd} {tfirst+16.5*tref-edge/2} {vdd} {tfirst+16.5*tref+edge/2} 0
+ {tfirst+17*tref+0.25p-edge/2} 0 {tfirst+17*tref+0.25p+edge/2} {vdd} {tfirst+17.5*tref-edge/2} {vdd} {tfirst+17.5*tref+edge/2} 0
+ {tfirst+18*tref+0.5p-edge/2} 0 {tfirst+18*tref+0.5p+edge/2} {vdd} {tfirst+18.5*tref-edge/2} {vdd} {tfirst+18.5*tref+edge/2} 0
+ {tfirst+19*tref+0.75p-edge/2} 0 {tfirst+19*tref+0.75p+edge/2} {vdd} {tfirst+19.5*tref-edge/2} {vdd} {tfirst+19.5*tref+edge/2} 0
+ {tfirst+20*tref+1p-edge/2} 0 {tfirst+20*tref+1p+edge/2} {vdd} {tfirst+20.5*tref-edge/2} {vdd} {tfirst+20.5*tref+edge/2} 0
+ {tfirst+21*tref+1.5p-edge/2} 0 {tfirst+21*tref+1.5p+edge/2} {vdd} {tfirst+21.5*tref-edge/2} {vdd} {tfirst+21.5*tref+edge/2} 0
+ {tfirst+22*tref+1.5p-edge/2} 0 {tfirst+22*tref+1.5p+edge/2} {vdd} {tfirst+22.5*tref-edge/2} {vdd} {tfirst+22.5*tref+edge/2} 0
+ {tfirst+23*tref+1p-edge/2} 0 {tfirst+23*tref+1p+edge/2} {vdd} {tfirst+23.5*tref-edge/2} {vdd} {tfirst+23.5*tref+edge/2} 0
+ {tfirst+24*tref+0.75p-edge/2} 0 {tfirst+24*tref+0.75p+edge/2} {vdd} {tfirst+24.5*tref-edge/2} {vdd} {tfirst+24.5*tref+edge/2} 0
+ {tfirst+25*tref+0.5p-edge/2} 0 {tfirst+25*tref+0.5p+edge/2} {vdd} {tfirst+25.5*tref-edge/2} {vdd} {tfirst+25.5*tref+edge/2} 0
+ {tfirst+26*tref+0.25p-edge/2} 0 {tfirst+26*tref+0.25p+edge/2} {vdd} {tfirst+26.5*tref-edge/2} {vdd} {tfirst+26.5*tref+edge/2} 0
+ {tfirst+27*tref-edge/2} 0 {tfirst+27*tref+edge/2} {vdd} {tfirst+27.5*tref-edge/2} {vdd} {tfirst+27.5*tref+edge/2} 0
+ {tfirst+28*tref-0.25p-edge/2} 0 {tfirst+28*tref-0.25p+edge/2} {vdd} {tfirst+28.5*tref-edge/2} {vdd} {tfirst+28.5*tref+edge/2} 0
+ {tfirst+29*tref-0.5p-edge/2} 0 {tfirst+29*tref-0.5p+edge/2} {vdd} {tfirst+29.5*tref-edge/2} {vdd} {tfirst+29.5*tref+edge/2} 0
+ {tfirst+30*tref-0.75p-edge/2} 0 {tfirst+30*tref-0.75p+edge/2} {vdd} {tfirst+30.5*tref-edge/2} {vdd} {tfirst+30.5*tref+edge/2} 0
+ {tfirst+31*tref-1p-edge/2} 0 {tfirst+31*tref-1p+edge/2} {vdd} {tfirst+31.5*tref-edge/2} {vdd} {tfirst+31.5*tref+edge/2} 0
+ {tfirst+32*tref-1.5p-edge/2} 0 {tfirst+32*tref-1.5p+edge/2} {vdd} {tfirst+32.5*tref-edge/2} {vdd} {tfirst+32.5*tref+edge/2} 0
+ {tfirst+33*tref+12p-edge/2} 0 {tfirst+33*tref+12p+edge/2} {vdd} {tfirst+33.5*tref-edge/2} {vdd} {tfirst+33.5*tref+edge/2} 0
+ {tfirst+34*tref+14p-edge/2} 0 {tfirst+34*tref+14p+edge/2} {vdd} {tfirst+34.5*tref-edge/2} {vdd} {tfirst+34.5*tref+edge/2} 0
+ {tfirst+35*tref+16p-edge/2} 0 {tfirst+35*tref+16p+edge/2} {vdd} {tfirst+35.5*tref-edge/2} {vdd} {tfirst+35.5*tref+edge/2} 0
+ {tfirst+36*tref+18p-edge/2} 0 {tfirst+36*tref+18p+edge/2} {vdd} {tfirst+36.5*tref-edge/2} {vdd} {tfirst+36.5*tref+edge/2} 0
+ {tfirst+37*tref+20p-edge/2} 0 {tfirst+37*tref+20p+edge/2} {vdd} {tfirst+37.5*tref-edge/2} {vdd} {tfirst+37.5*tref+edge/2} 0
+ {tfirst+38*tref+22p-edge/2} 0 {tfirst+38*tref+22p+edge/2} {vdd} {tfirst+38.5*tref-edge/2} {vdd} {tfirst+38.5*tref+edge/2} 0
+ {tfirst+39*tref+24p-edge/2} 0 {tfirst+39*tref+24p+edge/2} {vdd} {tfirst+39.5*tref-edge/2} {vdd} {tfirst+39.5*tref+edge/2} 0
+ {tfirst+40*tref+26p-edge/2} 0 {tfirst+40*tref+26p+edge/2} {vdd} {tfirst+40.5*tref-edge/2} {vdd} {tfirst+40.5*tref+edge/2} 0
+ {tfirst+41*tref+28p-edge/2} 0 {tfirst+41*tref+28p+edge/2} {vdd} {tfirst+41.5*tref-edge/2} {vdd} {tfirst+41.5*tref+edge/2} 0
+ {tfirst+42*tref+30p-edge/2} 0 {tfirst+42*tref+30p+edge/2} {vdd} {tfirst+42.5*tref-edge/2} {vdd} {tfirst+42.5*tref+edge/2} 0
+ {tfirst+43*tref+32p-edge/2} 0 {tfirst+43*tref+32p+edge/2} {vdd} {tfirst+43.5*tref-edge/2} {vdd} {tfirst+43.5*tref+edge/2} 0
+ {tfirst+44*tref-12p-edge/2} 0 {tfirst+44*tref-12p+edge/2} {vdd} {tfirst+44.5*tref-edge/2} {vdd} {tfirst+44.5*tref+edge/2} 0
+ {tfirst+45*tref-14p-edge/2} 0 {tfirst+45*tref-14p+edge/2} {vdd} {tfirst+45.5*tref-edge/2} {vdd} {tfirst+45.5*tref+edge/2} 0
+ {tfirst+46*tref-16p-edge/2} 0 {tfirst+46*tref-16p+edge/2} {vdd} {tfirst+46.5*tref-edge/2} {vdd} {tfirst+46.5*tref+edge/2} 0
+ {tfirst+47*tref-18p-edge/2} 0 {tfirst+47*tref-18p+edge/2} {vdd} {tfirst+47.5*tref-edge/2} {vdd} {tfirst+47.5*tref+edge/2} 0
+ {tfirst+48*tref-20p-edge/2} 0 {tfirst+48*tref-20p+edge/2} {vdd} {tfirst+48.5*tref-edge/2} {vdd} {tfirst+48.5*tref+edge/2} 0
+ {tfirst+49*tref-22p-edge/2} 0 {tfirst+49*tref-22p+edge/2} {vdd} {tfirst+49.5*tref-edge/2} {vdd} {tfirst+49.5*tref+edge/2} 0
+ {tfirst+50*tref-24p-edge/2} 0 {tfirst+50*tref-24p+edge/2} {vdd} {tfirst+50.5*tref-edge/2} {vdd} {tfirst+50.5*tref+edge/2} 0
+ {tfirst+51*tref-26p-edge/2} 0 {tfirst+51*tref-26p+edge/2} {vdd} {tfirst+51.5*tref-edge/2} {vdd} {tfirst+51.5*tref+edge/2} 0
+ {tfirst+52*tref-28p-edge/2} 0 {tfirst+52*tref-28p+edge/2} {vdd} {tfirst+52.5*tref-edge/2} {vdd} {tfirst+52.5*tref+edge/2} 0
+ {tfirst+53*tref-30p-edge/2} 0 {tfirst+53*tref-30p+edge/2} {vdd} {tfirst+53.5*tref-edge/2} {vdd} {tfirst+53.5*tref+edge/2} 0
+ {tfirst+54*tref-32p-edge/2} 0 {tfirst+54*tref-32p+edge/2} {vdd} {tfirst+54.5*tref-edge/2} {vdd} {tfirst+54.5*tref+edge/2} 0)
rdiv div_src div 200
vrst rst 0 0

* phase detector and its loads: the charge pump at code 10 and the detector under test
xpfd ref_pfd div rst up up_b dn dn_b vdd 0 pfd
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
cw_up up 0 {0.15f*wire}
cw_up_b up_b 0 {0.15f*wire}
cw_dn dn 0 {0.15f*wire}
cw_dn_b dn_b 0 {0.15f*wire}
cw_sign sign 0 {0.15f*wire}
cw_win win 0 {0.15f*wire}
cw_sign_in sign_in 0 {0.15f*wire}
cw_win_in win_in 0 {0.15f*wire}

* start at rest
* The pfd's flip-flop outputs float high between a reset and the next edge, so they are set there
* and the operating point solves the rest. The pump's trim then starts settled. From a supply ramp
* it took over 100 ns to settle, and the loads it puts on up and dn moved the early decisions.
.ic v(xpfd.yr)={vdd} v(xpfd.yd)={vdd}
.option rshunt=1e10

.control
option method=trap
* The stop time sits off the 0.5 ps grid of the source corners, so the last step is never a sliver.
tran 0.5p 223.40037n 0 1p
meas tran vfinal find v(vdd) at=2n
let vh = 0.5*vfinal
let vlow = 0.1*vfinal
let vhigh = 0.9*vfinal

* every period: pin error, outputs after the falling edge, hold over the period
let nper = 55
let err = vector(nper)
let sbit = vector(nper)
let wbit = vector(nper)
let sign_hold_errors = 0
let win_hold_errors = 0
let sign_valid_ps = 0
let win_valid_ps = 0
let k = 1
while k < nper
  let tstart = 1n + 4n*k - 0.5n
  meas tran t_ref when v(ref_pfd)=$&vh rise=1 td=$&tstart
  meas tran t_div when v(div)=$&vh rise=1 td=$&tstart
  meas tran t_fall when v(ref_pfd)=$&vh fall=1 td=$&tstart
  let err[k] = (t_div - t_ref)*1e12
  let tread = t_fall + 2n
  let thold = t_fall + 150p
  let tend = t_fall + 3.95n
  meas tran s_read find v(sign) at=$&tread
  meas tran w_read find v(win) at=$&tread
  meas tran s_max max v(sign) from=$&thold to=$&tend
  meas tran s_min min v(sign) from=$&thold to=$&tend
  meas tran w_max max v(win) from=$&thold to=$&tend
  meas tran w_min min v(win) from=$&thold to=$&tend
  let sbit[k] = s_read gt vh
  let wbit[k] = w_read gt vh
  let sign_hold_errors = sign_hold_errors + ((s_max - s_min) gt 0.25*vfinal)
  let win_hold_errors = win_hold_errors + ((w_max - w_min) gt 0.25*vfinal)

  * settling after the falling edge, where the output changes
  let tfrom = t_fall - 20p
  if k gt 1
    if sbit[k] ne sbit[k-1]
      if sbit[k] eq 1
        meas tran t_set when v(sign)=$&vhigh rise=1 td=$&tfrom
      else
        meas tran t_set when v(sign)=$&vlow fall=1 td=$&tfrom
      end
      let sign_valid_ps = max(sign_valid_ps, (t_set - t_fall)*1e12)
    end
    if wbit[k] ne wbit[k-1]
      if wbit[k] eq 1
        meas tran t_wset when v(win)=$&vhigh rise=1 td=$&tfrom
      else
        meas tran t_wset when v(win)=$&vlow fall=1 td=$&tfrom
      end
      let win_valid_ps = max(win_valid_ps, (t_wset - t_fall)*1e12)
    end
  end
  let k = k + 1
end
echo "sign_hold_errors = $&sign_hold_errors"
echo "win_hold_errors = $&win_hold_errors"
echo "sign_valid_ps = $&sign_valid_ps"
echo "win_valid_ps = $&win_valid_ps"
if sign_valid_ps eq 0
  echo "error: sign never changed after a falling reference edge"
end

* decisions on the listed errors
* A sign is checked where the error reaches the 2 ps offset limit, win on every listed error.
let decision_errors = 0
let k = 1
while k < 11
  let decision_errors = decision_errors + (sbit[k] ne (err[k] gt 0))*(abs(err[k]) ge 2) + (wbit[k] ne (abs(err[k]) gt 25))
  let k = k + 1
end
echo "decision_errors = $&decision_errors"
if decision_errors gt 0
  echo "error: wrong sign or win on the listed phase errors"
end

* flip points: first period of a sweep with the new value, all earlier ones old, all later ones new
let flips = vector(4)
let first = vector(4)
let last = vector(4)
let value = vector(4)
let source = vector(4)
let first[0] = 11
let last[0] = 21
let value[0] = 1
let source[0] = 0
let first[1] = 22
let last[1] = 32
let value[1] = 0
let source[1] = 0
let first[2] = 33
let last[2] = 43
let value[2] = 1
let source[2] = 1
let first[3] = 44
let last[3] = 54
let value[3] = 1
let source[3] = 1
let n = 0
while n < 4
  let found = 0
  let ordered = 1
  let j = first[n]
  while j le last[n]
    if source[n] eq 0
      let bit = sbit[j]
    else
      let bit = wbit[j]
    end
    if found eq 0
      if bit eq value[n]
        let found = j
      end
    else
      if bit ne value[n]
        let ordered = 0
      end
    end
    let j = j + 1
  end
  if found le first[n]
    echo "error: sweep $&n has no flip inside its range"
  end
  if ordered eq 0
    echo "error: sweep $&n flips more than once"
  end
  let flips[n] = 0.5*(err[found - 1] + err[found])
  let n = n + 1
end
let offset_ps = 0.5*(flips[0] + flips[1])
let sign_hysteresis_ps = flips[0] - flips[1]
let win_threshold_up_ps = flips[2]
let win_threshold_dn_ps = -flips[3]
echo "offset_ps = $&offset_ps"
echo "sign_hysteresis_ps = $&sign_hysteresis_ps"
echo "win_threshold_up_ps = $&win_threshold_up_ps"
echo "win_threshold_dn_ps = $&win_threshold_dn_ps"
.endc
.end
