* dectile-realign top level
.subckt dectile refin en ra_en hold acq cp_en div_rst vsel1 vsel0
+ band4 band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ n4 n3 n2 n1 n0 icp3 icp2 icp1 icp0 sign win vlow vhigh clkout refck vdd vss

* reference path
* refck clocks the pulse generator, the bias, the window comparators and the control logic
xrefbuf refin ref_pfd refck ref_ra vdd vss refbuf
xpulsegen refck ra_en pulse pulse_b vdd vss pulsegen
xraswitch ref_ra ra pulse pulse_b vdd vss raswitch

* oscillator and output
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd vss vco
xoutbuf tap clkout vdd vss outbuf

* divider path
xtrim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd vss trim
xdivider dclk n4 n3 n2 n1 n0 rst div vdd vss divider

* release of the divider and the pfd, retimed onto ref_pfd
xrelease div_rst ref_pfd rst vdd vss release

* phase detection and filter
xpfd ref_pfd div rst up up_b dn dn_b vdd vss pfd
xsigndet up dn ref_pfd sign win vdd vss signdet
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib_cp vctrl vdd vss cp
xlpf vctrl vhold hold acq vdd vss lpf
xvwin vctrl refck vlow vhigh vdd vss vwin
xbias refck en vsel1 vsel0 ib_vco ib_cp vhold vdd vss bias

* wire loads
cw_ref_pfd ref_pfd vss {0.15f*wire}
cw_refck refck vss {0.15f*wire}
cw_ref_ra ref_ra vss {0.15f*wire}
cw_pulse pulse vss {0.15f*wire}
cw_pulse_b pulse_b vss {0.15f*wire}
cw_ra ra vss {0.15f*wire}
cw_tap tap vss {0.15f*wire}
cw_dclk dclk vss {0.15f*wire}
cw_div div vss {0.15f*wire}
cw_rst rst vss {0.15f*wire}
cw_up up vss {0.15f*wire}
cw_up_b up_b vss {0.15f*wire}
cw_dn dn vss {0.15f*wire}
cw_dn_b dn_b vss {0.15f*wire}
cw_vctrl vctrl vss {0.15f*wire}
cw_vhold vhold vss {0.15f*wire}
cw_ib_vco ib_vco vss {0.15f*wire}
cw_ib_cp ib_cp vss {0.15f*wire}
cw_vlow vlow vss {0.15f*wire}
cw_vhigh vhigh vss {0.15f*wire}
.ends dectile
