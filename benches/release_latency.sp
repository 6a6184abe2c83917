release bench latency: div_rst against ref_pfd for every stage resistance of the clock tree
{cells}

* reference as in the release bench
vsupply vdd 0 pwl(0 0 100p {{vdd}})
vref ref_src 0 pulse({{vdd}} 0 0.3n 15p 15p 1.985n 4n)
rref ref_src refin 200
xrefbuf refin ref_pfd refck ref_ra vdd 0 refbuf
.ic v(refin)={{vdd}} v(xrefbuf.refin_b)=0
cswitch ref_ra 0 1f

{clock_tree}

* one div_rst flip-flop on each chain
* Each div_rst carries a capacitor in place of the release block's inputs, which keeps this run
* short. The runs measure their own offset.
vreset reset_src 0 pwl(0 0 0.2n 0 0.215n {{vdd}})
rreset reset_src reset_n 200
vd d_src 0 {{vdd}}
rd d_src d 200
{flops}

* the trim at mid code, for the delay from tap to dclk, with the divider's gates on dclk
vring ring_src 0 pulse(0 {{vdd}} 1n 15p 15p 110p 250p)
rring ring_src tap 200
xtrim tap {trim_code} dclk vdd 0 trim
Nlp dload dclk vdd vdd pmos_rvt nfin=9 l=20n
Nln dload dclk 0 0 nmos_rvt nfin=10 l=20n
cw_tap tap 0 {{0.15f*wire}}
cw_dclk dclk 0 {{0.15f*wire}}

* the loads on ref_pfd, with the pfd and the release block held clear
xrelease vdd ref_pfd rst vdd 0 release
xpfd ref_pfd 0 vdd up up_b dn dn_b vdd 0 pfd
xsigndet up dn ref_pfd sign win vdd 0 signdet
crst rst 0 1f
cup up 0 2f
cdn dn 0 2f
cup_b up_b 0 2f
cdn_b dn_b 0 2f
cw_refin refin 0 {{0.15f*wire}}
cw_ref_pfd ref_pfd 0 {{0.15f*wire}}
cw_refck refck 0 {{0.15f*wire}}
cw_ref_ra ref_ra 0 {{0.15f*wire}}

.options method=trap
.tran 1p {stop:.6e} 0 {tmax:.3g} uic
.control
run
meas tran t_ref when v(ref_pfd)={half:.6g} rise=1 td=1n
echo "ref_edge = $&t_ref"
meas tran t_tap when v(tap)={half:.6g} rise=1 td=2n
meas tran t_dclk when v(dclk)={half:.6g} rise=1 td=$&t_tap
let trim_delay = t_dclk - t_tap
echo "tap_to_dclk = $&trim_delay"
{measures}
.endc
.end
