sign detector, charge pump and window comparators: one decision of each a run, bisected
.include ../../circuits/pfd.sp
.include ../../circuits/signdet.sp
.include ../../circuits/cp.sp
.include ../../circuits/vwin.sp
.param tedge=60p edge=15p stop=0.24n tmax=2p steps=5
.param eprobelow=-8p eprobehigh=2p elow=-9p ehigh=3p
.param lowmin=0.125 lowmax=0.225 highmin=0.488 highmax=0.588
.csparam supply={vdd}
.csparam tedge={tedge}
.csparam edge={edge}
.csparam stop={stop}
.csparam tmax={tmax}
.csparam steps={steps}
.csparam eprobelow={eprobelow}
.csparam eprobehigh={eprobehigh}
.csparam elow={elow}
.csparam ehigh={ehigh}
.csparam lowmin={lowmin}
.csparam lowmax={lowmax}
.csparam highmin={highmin}
.csparam highmax={highmax}

vsupply vdd 0 {vdd}

* reference and divider edges through 200 ohm, the divider late by the error under test
vref refsrc 0 pwl(0 0 {tedge-edge/2} 0 {tedge+edge/2} {vdd})
rref refsrc ref_pfd 200
vdiv divsrc 0 pwl(0 0 {tedge-edge/2} 0 {tedge+edge/2} {vdd})
rdiv divsrc div 200
vrst rstsrc 0 0
rrst rstsrc rst 1k
xpfd ref_pfd div rst up up_b dn dn_b vdd 0 pfd
xsigndet up dn ref_pfd sign win vdd 0 signdet

* charge pump at code 10, its output held at half supply through a current sense
iib vdd ib 5u
vcp_en cp_en_src 0 {vdd}
rcp_en cp_en_src cp_en 1k
vicp3 icp3_src 0 {vdd}
ricp3 icp3_src icp3 1k
vicp2 icp2_src 0 0
ricp2 icp2_src icp2 1k
vicp1 icp1_src 0 {vdd}
ricp1 icp1_src icp1 1k
vicp0 icp0_src 0 0
ricp0 icp0_src icp0 1k
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib cpout vdd 0 cp
vsense cpout cpheld 0
vheld cpheld 0 {vdd/2}

* logic inputs on sign and win
Nsl sign_in sign vdd vdd pmos_rvt nfin=1 l=20n
Nsn sign_in sign 0 0 nmos_rvt nfin=1 l=20n
Nwl win_in win vdd vdd pmos_rvt nfin=1 l=20n
Nwn win_in win 0 0 nmos_rvt nfin=1 l=20n

* window comparators, one copy near each threshold
* Their clock is high at the operating point, so both rest there, and falls with the reference edge.
vrefck refcksrc 0 pwl(0 {vdd} {tedge-edge/2} {vdd} {tedge+edge/2} 0)
rrefck refcksrc refck 200
vlo lo_src 0 {14*vdd/56}
rlo lo_src vctrl_lo {4k*rfac}
clo vctrl_lo 0 {0.2p*cfac}
vhi hi_src 0 {43*vdd/56}
rhi hi_src vctrl_hi {4k*rfac}
chi vctrl_hi 0 {0.2p*cfac}
xlow vctrl_lo refck vlow_a vhigh_a vdd 0 vwin
xhigh vctrl_hi refck vlow_b vhigh_b vdd 0 vwin
Nla lowin vlow_a vdd vdd pmos_rvt nfin=1 l=20n
Nlb lowin vlow_a 0 0 nmos_rvt nfin=1 l=20n
Nha highin vhigh_b vdd vdd pmos_rvt nfin=1 l=20n
Nhb highin vhigh_b 0 0 nmos_rvt nfin=1 l=20n
clowin lowin 0 0.5f
chighin highin 0 0.5f

* wire loads
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_div div 0 {0.15f*wire}
cw_up up 0 {0.15f*wire}
cw_up_b up_b 0 {0.15f*wire}
cw_dn dn 0 {0.15f*wire}
cw_dn_b dn_b 0 {0.15f*wire}
cw_cpout cpout 0 {0.15f*wire}
cw_sign sign 0 {0.15f*wire}
cw_win win 0 {0.15f*wire}
cw_refck refck 0 {0.15f*wire}
cw_vctrl_lo vctrl_lo 0 {0.15f*wire}
cw_vctrl_hi vctrl_hi 0 {0.15f*wire}
cw_vlow_a vlow_a 0 {0.15f*wire}
cw_vhigh_b vhigh_b 0 {0.15f*wire}

* trap, because gear stops with a time step too small at ff, and the bench runs a seed again
* with gear where trap does. The pfd's dummy gate leaves a singular matrix for plain iteration,
* which then falls back to gmin stepping. The bench gives each seed .nodeset lines from a run without mismatch, and pins the
* pfd's nodes with .ic, because its two flip-flops could otherwise settle with dn set. The
* comparators' result latches get .nodeset lines in one of their states.
.option method=trap klu rshunt=1e10

* two runs at the ends of the comparators' brackets, which also give the pump's charge a few
* picoseconds either side of the detector's flip, then bisection of all three at once
* held is the detector's decision ahead of its retiming, high when up came first.
.control
let half = supply / 2
let elo = elow
let ehi = ehigh
let llo = lowmin
let lhi = lowmax
let hlo = highmin
let hhi = highmax
let k = 0
while k < steps + 2
  if k = 0
    let e = eprobelow
    let vl = llo
    let vh = hlo
  else
    if k = 1
      let e = eprobehigh
      let vl = lhi
      let vh = hhi
    else
      let e = (elo + ehi) / 2
      let vl = (llo + lhi) / 2
      let vh = (hlo + hhi) / 2
    end
  end
  let ta = tedge + e - edge / 2
  let tb = tedge + e + edge / 2
  alter @vdiv[pwl] = [ 0 0 $&ta 0 $&tb $&supply ]
  alter vlo dc = $&vl
  alter vhi dc = $&vh
  tran 0.5p $&stop 0 $&tmax
  let last = length(time) - 1
  let held = v(xsigndet.held)[last]
  let low = v(vlow_a)[last]
  let high = v(vhigh_b)[last]
  meas tran charge integ i(vsense) from=0 to=$&stop
  let eps = e * 1e12
  let qfc = charge * 1e15
  echo "decision $&k $&eps $&held $&qfc $&vl $&low $&vh $&high"
  if k > 1
    if held > half
      let ehi = e
    else
      let elo = e
    end
    if low > half
      let llo = vl
    else
      let lhi = vl
    end
    if high > half
      let hhi = vh
    else
      let hlo = vh
    end
  end
  let k = k + 1
end
rusage time
.endc
.end
