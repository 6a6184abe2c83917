release bench: pfd and divider leave reset together on one reference edge
.include ../circuits/pfd.sp
.include ../circuits/signdet.sp
.include ../circuits/cp.sp
.include ../circuits/trim.sp
.include ../circuits/divider.sp

.param tref=4n tfirst=1n edge=15p
.param fclk=4.2g
.param trelease={tfirst+tref+100p}

* supply ramp
* The pfd and the signdet hold state on dynamic nodes, which leaves the operating point
* undefined. The supply ramps up from zero instead and the transient starts there (uic).
vsupply vdd 0 pwl(0 0 200p {vdd})

* reference, 250 MHz through 200 ohm
vref ref_src 0 pulse(0 {vdd} {tfirst-edge/2} {edge} {edge} {tref/2-edge} {tref})
rref ref_src ref_pfd 200

* ring clock stand-in, 5 % off the N = 16 rate, into the trim at mid code
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclk clk_src tap 200
vhigh code_high 0 {vdd}
vlow code_low 0 0
xtrim tap code_high code_low code_low code_low code_low code_low dclk vdd 0 trim
xdivider dclk code_high code_low code_low code_low code_low div_rst div vdd 0 divider

* reset released 100 ps after the second reference edge, as the logic's flip-flop would
vrst rst_src 0 pwl(0 {vdd} {trelease-edge/2} {vdd} {trelease+edge/2} 0)
rrst rst_src div_rst 200

* phase detector and its loads
xpfd ref_pfd div div_rst up up_b dn dn_b vdd 0 pfd
iib vdd ib 5u
vcp_en cp_en 0 {vdd}
vvctrl vctrl 0 {vdd/2}
xcp up up_b dn dn_b code_high code_low code_high code_low cp_en ib vctrl vdd 0 cp
xsigndet up dn ref_pfd sign win vdd 0 signdet

* wire loads
cw_ref_pfd ref_pfd 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_div div 0 {0.15f*wire}
cw_div_rst div_rst 0 {0.15f*wire}
cw_up up 0 {0.15f*wire}
cw_up_b up_b 0 {0.15f*wire}
cw_dn dn 0 {0.15f*wire}
cw_dn_b dn_b 0 {0.15f*wire}
cw_sign sign 0 {0.15f*wire}
cw_win win 0 {0.15f*wire}

.control
option method=trap
let trial = 0
while trial lt 2
  * The stop time sits off the 0.5 ps grid of the source corners, so the last step is never a sliver.
  tran 0.5p 14.40037n 0 1p uic
  meas tran vfinal find v(vdd) at=0.9n
  let vh = 0.5*vfinal

  * nothing while held
  meas tran up_held max v(up) from=0.5n to=5.1n
  meas tran dn_held max v(dn) from=0.5n to=5.1n
  let held = (up_held gt vh) + (dn_held gt vh)
  if held gt 0
    echo "error: the pfd was not held clear while div_rst was high"
  end

  * first comparison after the release
  meas tran t_release when v(div_rst)=$&vh fall=1
  meas tran t_ref when v(ref_pfd)=$&vh rise=1 td=$&t_release
  meas tran t_div when v(div)=$&vh rise=1 td=$&t_release
  meas tran t_up when v(up)=$&vh rise=1 td=$&t_release
  meas tran t_up_end when v(up)=$&vh fall=1 td=$&t_up
  meas tran t_dn when v(dn)=$&vh rise=1 td=$&t_release
  meas tran t_dn_end when v(dn)=$&vh fall=1 td=$&t_dn
  let lead_ps = (t_div - t_ref)*1e12
  let up_ps = (t_up_end - t_up)*1e12
  let dn_ps = (t_dn_end - t_dn)*1e12
  let up_start_ps = (t_up - t_ref)*1e12
  let dn_start_ps = (t_dn - t_div)*1e12
  if trial eq 0
    echo "fast_lead_ps = $&lead_ps"
    echo "fast_first_up_ps = $&up_ps"
    echo "fast_first_dn_ps = $&dn_ps"
    echo "fast_up_start_ps = $&up_start_ps"
    echo "fast_dn_start_ps = $&dn_start_ps"
  else
    echo "slow_lead_ps = $&lead_ps"
    echo "slow_first_up_ps = $&up_ps"
    echo "slow_first_dn_ps = $&dn_ps"
    echo "slow_up_start_ps = $&up_start_ps"
    echo "slow_dn_start_ps = $&dn_start_ps"
  end

  * a stale up or dn would start before its own edge or outlast the lead by far
  let stale = (abs(up_ps - dn_ps - lead_ps) gt 20) + (up_start_ps lt 0) + (dn_start_ps lt 0)
  if stale gt 0
    echo "error: the first comparison after the release does not pair the first edges"
  end

  alterparam fclk=3.8g
  reset
  let trial = trial + 1
end
.endc
.end
