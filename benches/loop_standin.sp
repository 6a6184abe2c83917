loop stand-in check: the fitted ring and divider behind the transistor reference path, switch and trim
{cells}

* reference path and realignment
xrefbuf refin ref_pfd ref_pg ref_ra vdd 0 refbuf
xpulsegen ref_pg ra_en pulse pulse_b vdd 0 pulsegen
xraswitch ref_ra ra pulse pulse_b vdd 0 raswitch

* stand-in ring and divider around the transistor trim, output buffer and pfd
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco
xoutbuf tap clkout vdd 0 outbuf
xtrim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd 0 trim
xdivider dclk n4 n3 n2 n1 n0 div_rst div vdd 0 divider
xpfd ref_pfd div div_rst up up_b dn dn_b vdd 0 pfd
cclk clkout 0 20f
cup up 0 2f
cdn dn 0 2f
cup_b up_b 0 2f
cdn_b dn_b 0 2f

* top-level wire loads
cw_ref_pfd ref_pfd 0 {{0.15f*wire}}
cw_ref_pg ref_pg 0 {{0.15f*wire}}
cw_ref_ra ref_ra 0 {{0.15f*wire}}
cw_pulse pulse 0 {{0.15f*wire}}
cw_pulse_b pulse_b 0 {{0.15f*wire}}
cw_ra ra 0 {{0.15f*wire}}
cw_tap tap 0 {{0.15f*wire}}
cw_dclk dclk 0 {{0.15f*wire}}
cw_div div 0 {{0.15f*wire}}

* supply, ring bias at its rest current and vctrl at the preset
vsupply vdd 0 {{vdd}}
iring 0 ib_vco {ib:.6e}
vctl vctrl 0 {vctrl:.6f}
{codes}

* The reference starts high and falls at 1 ns, so the pulse generator takes ra_en on that edge.
vref refsrc 0 pwl(0 {{vdd}} 1n {{vdd}} 1.015n 0 {first:.6e} 0 {first_top:.6e} {{vdd}})
rref refsrc refin 200
vdiv_rst div_rst_src 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.515n 0)
rdiv_rst div_rst_src div_rst 1k

* The stand-in ring starts at the top of its wave, as in the settling run, so that tap is
* high and the trim has a clean operating point.
.ic v(xvco.x)=0 v(xvco.y)=1
* 10 Gohm from every node to ground gives the dynamic nodes of the divider and pfd a DC
* path, without which the operating point has no solution. It leaks under 70 pA.
.options method=trap rshunt=1e10 klu
.tran 0.5p {stop:.6e} 0 1p
.control
run
wrdata standin.dat v(refin) v(ref_ra) v(ref_pfd) v(ra) v(dclk) v(div)
.endc
.end
