release bench latency: div_rst against ref_pfd for three values of the clock tree's stage resistance
{cells}

* reference as in the release bench
vsupply vdd 0 {{vdd}}
vref ref_src 0 pulse({{vdd}} 0 0.3n 15p 15p 1.985n 4n)
rref ref_src refin 200
xrefbuf refin ref_pfd refck ref_ra vdd 0 refbuf
cswitch ref_ra 0 1f

* logic clock tree and div_rst flip-flop as in the release bench
.param rlat={first:.6g}
.subckt latency_stage in out vdd vss r=17k
Np mid in vdd vdd pmos_rvt nfin=4 l=20n
Nn mid in vss vss nmos_rvt nfin=4 l=20n
r1 mid out {{r}}
c1 out vss 15f
.ends latency_stage
xl1 refck lat1 vdd 0 latency_stage r={{rlat}}
xl2 lat1 lat2 vdd 0 latency_stage r={{rlat}}
xl3 lat2 lat3 vdd 0 latency_stage r={{rlat}}
xl4 lat3 lat4 vdd 0 latency_stage r={{rlat}}
xl5 lat4 lat5 vdd 0 latency_stage r={{rlat}}
xl6 lat5 lat6 vdd 0 latency_stage r={{rlat}}
xl7 lat6 lat7 vdd 0 latency_stage r={{rlat}}
xl8 lat7 lat8 vdd 0 latency_stage r={{rlat}}
xl9 lat8 lat9 vdd 0 latency_stage r={{rlat}}
Nbp1 clk_b lat9 vdd vdd pmos_rvt nfin=2 l=20n
Nbn1 clk_b lat9 0 0 nmos_rvt nfin=2 l=20n
Nbp2 clk clk_b vdd vdd pmos_rvt nfin=4 l=20n
Nbn2 clk clk_b 0 0 nmos_rvt nfin=4 l=20n
vreset reset_src 0 pwl(0 0 0.2n 0 0.215n {{vdd}})
rreset reset_src reset_n 200
vd d_src 0 {{vdd}}
rd d_src d 200
xflop clk d div_rst reset_n vdd vdd 0 {flop}

* the loads on ref_pfd and div_rst, with the pfd held clear
xrelease div_rst ref_pfd rst vdd 0 release
xpfd ref_pfd 0 vdd up up_b dn dn_b vdd 0 pfd
xsigndet up dn ref_pfd sign win vdd 0 signdet
cup up 0 2f
cdn dn 0 2f
cup_b up_b 0 2f
cdn_b dn_b 0 2f
crst rst 0 1f

cw_refin refin 0 {{0.15f*wire}}
cw_ref_pfd ref_pfd 0 {{0.15f*wire}}
cw_refck refck 0 {{0.15f*wire}}
cw_ref_ra ref_ra 0 {{0.15f*wire}}
cw_div_rst div_rst 0 {{0.15f*wire}}
cw_rst rst 0 {{0.15f*wire}}

.options method=trap rshunt=1e10
.control
foreach rvalue {values}
  alterparam rlat = $rvalue
  reset
  tran 1p 3.4n 0 2p
  meas tran t_fall when v(div_rst)={half:.6g} fall=1
  meas tran t_ref when v(ref_pfd)={half:.6g} rise=1
  let offset_ps = (t_fall - t_ref)*1e12
  echo "offset_$rvalue = $&offset_ps"
end
.endc
.end
