loop ring alone: the vco at one control voltage with its bias, its loads and the open switch
{cells}

xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco
xbias ref_pg en vsel1 vsel0 ib_vco ib_cp vhold vdd 0 bias
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib_cp vctrl vdd 0 cp
xtrim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd 0 trim
xdivider dclk n4 n3 n2 n1 n0 div_rst div vdd 0 divider
xoutbuf tap clkout vdd 0 outbuf
xraswitch ref_ra ra pulse pulse_b vdd 0 raswitch
cclk clkout 0 20f

* top-level wire loads
cw_ra ra 0 {{0.15f*wire}}
cw_tap tap 0 {{0.15f*wire}}
cw_dclk dclk 0 {{0.15f*wire}}
cw_div div 0 {{0.15f*wire}}
cw_ref_ra ref_ra 0 {{0.15f*wire}}
cw_pulse pulse 0 {{0.15f*wire}}
cw_pulse_b pulse_b 0 {{0.15f*wire}}
cw_vctrl vctrl 0 {{0.15f*wire}}
cw_vhold vhold 0 {{0.15f*wire}}
cw_ib_vco ib_vco 0 {{0.15f*wire}}
cw_ib_cp ib_cp 0 {{0.15f*wire}}
cw_ref_pg ref_pg 0 {{0.15f*wire}}

* supply, the reference low, the switch open, the pump idle and the divider in reset
vsupply vdd 0 {{vdd}}
vref refsrc 0 0
rref refsrc ref_pg 200
vref_ra ref_ra_src 0 0
rref_ra ref_ra_src ref_ra 100
vpulse pulse_src 0 0
rpulse pulse_src pulse 200
vpulse_b pulse_b_src 0 {{vdd}}
rpulse_b pulse_b_src pulse_b 200
vup up 0 0
vdn dn 0 0
vup_b up_b 0 {{vdd}}
vdn_b dn_b 0 {{vdd}}
vdiv_rst div_rst 0 {{vdd}}
{codes}

* vctrl held
vctl vctrl 0 {vctrl:.6f}

* The bias and pump start from their pinned state and ra from the supply, so that the
* operating point holds the ring off its balance and it starts at once.
{initial}
* 10 Gohm from every node to ground gives the dynamic nodes of the divider and pfd a DC
* path, without which the operating point has no solution. It leaks under 70 pA.
.options method=trap rshunt=1e10 klu
.tran 0.5p {stop:.6e} 0 1p
.save {saved}
.control
run
wrdata ring.dat {saved}
.endc
.end
