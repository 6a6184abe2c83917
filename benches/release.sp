release bench: div_rst from a flip-flop on refck, retimed onto ref_pfd, releases the divider and the pfd
{cells}

* supply and reference
* The reference starts high and falls at 0.3 ns, so its first rising edge is the one near which
* div_rst falls. The supply ramps up from zero and the transient starts there (uic), with the clock
* tree's nodes set, because the operating point fails at ff and -40 C (a singular matrix at the
* trim's gate loads and their copies in the replica). reset_n holds the flip-flop, and div_rst the
* release, the divider and the pfd, from the start.
vsupply vdd 0 pwl(0 0 100p {{vdd}})
vref ref_src 0 pulse({{vdd}} 0 0.3n 15p 15p 1.985n 4n)
rref ref_src refin 200
xrefbuf refin ref_pfd refck ref_ra vdd 0 refbuf
.ic v(refin)={{vdd}} v(xrefbuf.refin_b)=0
cswitch ref_ra 0 1f

{clock_tree}

* the logic's div_rst flip-flop
* reset_n holds div_rst high from the start, d takes it low at the next clock edge, and a fall
* of reset_n at {assert_at:.4g} s sets it high again without a clock.
vreset reset_src 0 pwl(0 0 0.2n 0 0.215n {{vdd}} {assert_at:.6e} {{vdd}} {assert_end:.6e} 0)
rreset reset_src reset_n 200
vd d_src 0 {{vdd}}
rd d_src d 200
xflop clk0 d div_rst reset_n vdd vdd 0 {flop}

* release of the divider and the pfd
xrelease div_rst ref_pfd rst vdd 0 release

* ring stand-in into the trim at mid code
vring ring_src 0 pulse(0 {{vdd}} {ring_delay:.6e} 15p 15p {ring_high:.6e} {ring_period:.6e})
rring ring_src tap 200
xtrim tap {trim_code} dclk vdd 0 trim
xdivider dclk vdd 0 0 0 0 rst div vdd 0 divider

* pfd and its loads
xpfd ref_pfd div rst up up_b dn dn_b vdd 0 pfd
xsigndet up dn ref_pfd sign win vdd 0 signdet
iib vdd ib 5u
vcp_en cp_en 0 {{vdd}}
vvctrl vctrl 0 {{vdd/2}}
xcp up up_b dn dn_b vdd 0 vdd 0 cp_en ib vctrl vdd 0 cp

* wire loads
cw_refin refin 0 {{0.15f*wire}}
cw_ref_pfd ref_pfd 0 {{0.15f*wire}}
cw_refck refck 0 {{0.15f*wire}}
cw_ref_ra ref_ra 0 {{0.15f*wire}}
cw_div_rst div_rst 0 {{0.15f*wire}}
cw_rst rst 0 {{0.15f*wire}}
cw_tap tap 0 {{0.15f*wire}}
cw_dclk dclk 0 {{0.15f*wire}}
cw_div div 0 {{0.15f*wire}}
cw_up up 0 {{0.15f*wire}}
cw_up_b up_b 0 {{0.15f*wire}}
cw_dn dn 0 {{0.15f*wire}}
cw_dn_b dn_b 0 {{0.15f*wire}}
cw_sign sign 0 {{0.15f*wire}}
cw_win win 0 {{0.15f*wire}}

.options method=trap
.tran 1p {stop:.6e} 0 {tmax:.3g} uic
.save v(refin) v(ref_pfd) v(refck) v(clk0) v(div_rst) v(rst) v(dclk) v(div) v(up) v(dn)
.control
run
wrdata release.dat v(ref_pfd) v(refck) v(clk0) v(div_rst) v(rst) v(dclk) v(div) v(up) v(dn)
.endc
.end
