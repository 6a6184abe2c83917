pfd, charge pump and sign detector: net charge, reset overlap and decisions at set phase errors
.include ../../circuits/pfd.sp
.include ../../circuits/signdet.sp
.include ../../circuits/cp.sp
.param tref=4n tfirst=1.00013n edge=15p tfall=100p stop=25.00037n tmax=1p
.param e0=10p e1=10p e2=-1.5p e3=-0.5p e4=0.5p e5=1.5p e6=10p e7=10p e8=10p e9=10p e10=10p e11=10p e12=10p e13=10p e14=10p e15=10p e16=10p e17=10p e18=10p e19=10p e20=10p e21=10p e22=10p e23=10p e24=10p e25=10p e26=10p e27=10p e28=10p e29=10p e30=10p e31=10p e32=10p e33=10p e34=10p e35=10p

* supply ramp
* The pfd and the signdet hold state on dynamic nodes, which leaves the operating point
* undefined, so their supply ramps up from zero and the transient starts there (uic).
* The pump has a supply of its own at full voltage from the start, because its nodes are set
* by .ic lines from its rest state (added with the parameters) and a ramp would move its trim
* capacitor, which hangs from the supply. Started from zero, its trim is far from balance for
* hundreds of nanoseconds, and both its charge and the loads it puts on up and dn are wrong.
vsupply vdd 0 pwl(0 0 200p {vdd})
vsupplycp vddcp 0 {vdd}

* reference with 15 ps edges through 200 ohm, period tref (250 MHz by default)
* Its corners are written as those of div, so that an edge at zero error gives one breakpoint
* and not two a rounding error apart.
vref refsrc 0 pwl(0 0
+ {tfirst+0*tref+0-edge/2} 0 {tfirst+0*tref+0+edge/2} {vdd} {tfirst+0*tref+tref/2-edge/2} {vdd} {tfirst+0*tref+tref/2+edge/2} 0
+ {tfirst+1*tref+0-edge/2} 0 {tfirst+1*tref+0+edge/2} {vdd} {tfirst+1*tref+tref/2-edge/2} {vdd} {tfirst+1*tref+tref/2+edge/2} 0
+ {tfirst+2*tref+0-edge/2} 0 {tfirst+2*tref+0+edge/2} {vdd} {tfirst+2*tref+tref/2-edge/2} {vdd} {tfirst+2*tref+tref/2+edge/2} 0
+ {tfirst+3*tref+0-edge/2} 0 {tfirst+3*tref+0+edge/2} {vdd} {tfirst+3*tref+tref/2-edge/2} {vdd} {tfirst+3*tref+tref/2+edge/2} 0
+ {tfirst+4*tref+0-edge/2} 0 {tfirst+4*tref+0+edge/2} {vdd} {tfirst+4*tref+tref/2-edge/2} {vdd} {tfirst+4*tref+tref/2+edge/2} 0
+ {tfirst+5*tref+0-edge/2} 0 {tfirst+5*tref+0+edge/2} {vdd} {tfirst+5*tref+tref/2-edge/2} {vdd} {tfirst+5*tref+tref/2+edge/2} 0
+ {tfirst+6*tref+0-edge/2} 0 {tfirst+6*tref+0+edge/2} {vdd} {tfirst+6*tref+tref/2-edge/2} {vdd} {tfirst+6*tref+tref/2+edge/2} 0
+ {tfirst+7*tref+0-edge/2} 0 {tfirst+7*tref+0+edge/2} {vdd} {tfirst+7*tref+tref/2-edge/2} {vdd} {tfirst+7*tref+tref/2+edge/2} 0
+ {tfirst+8*tref+0-edge/2} 0 {tfirst+8*tref+0+edge/2} {vdd} {tfirst+8*tref+tref/2-edge/2} {vdd} {tfirst+8*tref+tref/2+edge/2} 0
+ {tfirst+9*tref+0-edge/2} 0 {tfirst+9*tref+0+edge/2} {vdd} {tfirst+9*tref+tref/2-edge/2} {vdd} {tfirst+9*tref+tref/2+edge/2} 0
+ {tfirst+10*tref+0-edge/2} 0 {tfirst+10*tref+0+edge/2} {vdd} {tfirst+10*tref+tref/2-edge/2} {vdd} {tfirst+10*tref+tref/2+edge/2} 0
+ {tfirst+11*tref+0-edge/2} 0 {tfirst+11*tref+0+edge/2} {vdd} {tfirst+11*tref+tref/2-edge/2} {vdd} {tfirst+11*tref+tref/2+edge/2} 0
+ {tfirst+12*tref+0-edge/2} 0 {tfirst+12*tref+0+edge/2} {vdd} {tfirst+12*tref+tref/2-edge/2} {vdd} {tfirst+12*tref+tref/2+edge/2} 0
+ {tfirst+13*tref+0-edge/2} 0 {tfirst+13*tref+0+edge/2} {vdd} {tfirst+13*tref+tref/2-edge/2} {vdd} {tfirst+13*tref+tref/2+edge/2} 0
+ {tfirst+14*tref+0-edge/2} 0 {tfirst+14*tref+0+edge/2} {vdd} {tfirst+14*tref+tref/2-edge/2} {vdd} {tfirst+14*tref+tref/2+edge/2} 0
+ {tfirst+15*tref+0-edge/2} 0 {tfirst+15*tref+0+edge/2} {vdd} {tfirst+15*tref+tref/2-edge/2} {vdd} {tfirst+15*tref+tref/2+edge/2} 0
+ {tfirst+16*tref+0-edge/2} 0 {tfirst+16*tref+0+edge/2} {vdd} {tfirst+16*tref+tref/2-edge/2} {vdd} {tfirst+16*tref+tref/2+edge/2} 0
+ {tfirst+17*tref+0-edge/2} 0 {tfirst+17*tref+0+edge/2} {vdd} {tfirst+17*tref+tref/2-edge/2} {vdd} {tfirst+17*tref+tref/2+edge/2} 0
+ {tfirst+18*tref+0-edge/2} 0 {tfirst+18*tref+0+edge/2} {vdd} {tfirst+18*tref+tref/2-edge/2} {vdd} {tfirst+18*tref+tref/2+edge/2} 0
+ {tfirst+19*tref+0-edge/2} 0 {tfirst+19*tref+0+edge/2} {vdd} {tfirst+19*tref+tref/2-edge/2} {vdd} {tfirst+19*tref+tref/2+edge/2} 0
+ {tfirst+20*tref+0-edge/2} 0 {tfirst+20*tref+0+edge/2} {vdd} {tfirst+20*tref+tref/2-edge/2} {vdd} {tfirst+20*tref+tref/2+edge/2} 0
+ {tfirst+21*tref+0-edge/2} 0 {tfirst+21*tref+0+edge/2} {vdd} {tfirst+21*tref+tref/2-edge/2} {vdd} {tfirst+21*tref+tref/2+edge/2} 0
+ {tfirst+22*tref+0-edge/2} 0 {tfirst+22*tref+0+edge/2} {vdd} {tfirst+22*tref+tref/2-edge/2} {vdd} {tfirst+22*tref+tref/2+edge/2} 0
+ {tfirst+23*tref+0-edge/2} 0 {tfirst+23*tref+0+edge/2} {vdd} {tfirst+23*tref+tref/2-edge/2} {vdd} {tfirst+23*tref+tref/2+edge/2} 0
+ {tfirst+24*tref+0-edge/2} 0 {tfirst+24*tref+0+edge/2} {vdd} {tfirst+24*tref+tref/2-edge/2} {vdd} {tfirst+24*tref+tref/2+edge/2} 0
+ {tfirst+25*tref+0-edge/2} 0 {tfirst+25*tref+0+edge/2} {vdd} {tfirst+25*tref+tref/2-edge/2} {vdd} {tfirst+25*tref+tref/2+edge/2} 0
+ {tfirst+26*tref+0-edge/2} 0 {tfirst+26*tref+0+edge/2} {vdd} {tfirst+26*tref+tref/2-edge/2} {vdd} {tfirst+26*tref+tref/2+edge/2} 0
+ {tfirst+27*tref+0-edge/2} 0 {tfirst+27*tref+0+edge/2} {vdd} {tfirst+27*tref+tref/2-edge/2} {vdd} {tfirst+27*tref+tref/2+edge/2} 0
+ {tfirst+28*tref+0-edge/2} 0 {tfirst+28*tref+0+edge/2} {vdd} {tfirst+28*tref+tref/2-edge/2} {vdd} {tfirst+28*tref+tref/2+edge/2} 0
+ {tfirst+29*tref+0-edge/2} 0 {tfirst+29*tref+0+edge/2} {vdd} {tfirst+29*tref+tref/2-edge/2} {vdd} {tfirst+29*tref+tref/2+edge/2} 0
+ {tfirst+30*tref+0-edge/2} 0 {tfirst+30*tref+0+edge/2} {vdd} {tfirst+30*tref+tref/2-edge/2} {vdd} {tfirst+30*tref+tref/2+edge/2} 0
+ {tfirst+31*tref+0-edge/2} 0 {tfirst+31*tref+0+edge/2} {vdd} {tfirst+31*tref+tref/2-edge/2} {vdd} {tfirst+31*tref+tref/2+edge/2} 0
+ {tfirst+32*tref+0-edge/2} 0 {tfirst+32*tref+0+edge/2} {vdd} {tfirst+32*tref+tref/2-edge/2} {vdd} {tfirst+32*tref+tref/2+edge/2} 0
+ {tfirst+33*tref+0-edge/2} 0 {tfirst+33*tref+0+edge/2} {vdd} {tfirst+33*tref+tref/2-edge/2} {vdd} {tfirst+33*tref+tref/2+edge/2} 0
+ {tfirst+34*tref+0-edge/2} 0 {tfirst+34*tref+0+edge/2} {vdd} {tfirst+34*tref+tref/2-edge/2} {vdd} {tfirst+34*tref+tref/2+edge/2} 0
+ {tfirst+35*tref+0-edge/2} 0 {tfirst+35*tref+0+edge/2} {vdd} {tfirst+35*tref+tref/2-edge/2} {vdd} {tfirst+35*tref+tref/2+edge/2} 0)
rref refsrc ref_pfd 200

* divider edges, period k late by ek, falling tfall after the reference
vdiv divsrc 0 pwl(0 0
+ {tfirst+0*tref+e0-edge/2} 0 {tfirst+0*tref+e0+edge/2} {vdd} {tfirst+0*tref+tref/2+tfall-edge/2} {vdd} {tfirst+0*tref+tref/2+tfall+edge/2} 0
+ {tfirst+1*tref+e1-edge/2} 0 {tfirst+1*tref+e1+edge/2} {vdd} {tfirst+1*tref+tref/2+tfall-edge/2} {vdd} {tfirst+1*tref+tref/2+tfall+edge/2} 0
+ {tfirst+2*tref+e2-edge/2} 0 {tfirst+2*tref+e2+edge/2} {vdd} {tfirst+2*tref+tref/2+tfall-edge/2} {vdd} {tfirst+2*tref+tref/2+tfall+edge/2} 0
+ {tfirst+3*tref+e3-edge/2} 0 {tfirst+3*tref+e3+edge/2} {vdd} {tfirst+3*tref+tref/2+tfall-edge/2} {vdd} {tfirst+3*tref+tref/2+tfall+edge/2} 0
+ {tfirst+4*tref+e4-edge/2} 0 {tfirst+4*tref+e4+edge/2} {vdd} {tfirst+4*tref+tref/2+tfall-edge/2} {vdd} {tfirst+4*tref+tref/2+tfall+edge/2} 0
+ {tfirst+5*tref+e5-edge/2} 0 {tfirst+5*tref+e5+edge/2} {vdd} {tfirst+5*tref+tref/2+tfall-edge/2} {vdd} {tfirst+5*tref+tref/2+tfall+edge/2} 0
+ {tfirst+6*tref+e6-edge/2} 0 {tfirst+6*tref+e6+edge/2} {vdd} {tfirst+6*tref+tref/2+tfall-edge/2} {vdd} {tfirst+6*tref+tref/2+tfall+edge/2} 0
+ {tfirst+7*tref+e7-edge/2} 0 {tfirst+7*tref+e7+edge/2} {vdd} {tfirst+7*tref+tref/2+tfall-edge/2} {vdd} {tfirst+7*tref+tref/2+tfall+edge/2} 0
+ {tfirst+8*tref+e8-edge/2} 0 {tfirst+8*tref+e8+edge/2} {vdd} {tfirst+8*tref+tref/2+tfall-edge/2} {vdd} {tfirst+8*tref+tref/2+tfall+edge/2} 0
+ {tfirst+9*tref+e9-edge/2} 0 {tfirst+9*tref+e9+edge/2} {vdd} {tfirst+9*tref+tref/2+tfall-edge/2} {vdd} {tfirst+9*tref+tref/2+tfall+edge/2} 0
+ {tfirst+10*tref+e10-edge/2} 0 {tfirst+10*tref+e10+edge/2} {vdd} {tfirst+10*tref+tref/2+tfall-edge/2} {vdd} {tfirst+10*tref+tref/2+tfall+edge/2} 0
+ {tfirst+11*tref+e11-edge/2} 0 {tfirst+11*tref+e11+edge/2} {vdd} {tfirst+11*tref+tref/2+tfall-edge/2} {vdd} {tfirst+11*tref+tref/2+tfall+edge/2} 0
+ {tfirst+12*tref+e12-edge/2} 0 {tfirst+12*tref+e12+edge/2} {vdd} {tfirst+12*tref+tref/2+tfall-edge/2} {vdd} {tfirst+12*tref+tref/2+tfall+edge/2} 0
+ {tfirst+13*tref+e13-edge/2} 0 {tfirst+13*tref+e13+edge/2} {vdd} {tfirst+13*tref+tref/2+tfall-edge/2} {vdd} {tfirst+13*tref+tref/2+tfall+edge/2} 0
+ {tfirst+14*tref+e14-edge/2} 0 {tfirst+14*tref+e14+edge/2} {vdd} {tfirst+14*tref+tref/2+tfall-edge/2} {vdd} {tfirst+14*tref+tref/2+tfall+edge/2} 0
+ {tfirst+15*tref+e15-edge/2} 0 {tfirst+15*tref+e15+edge/2} {vdd} {tfirst+15*tref+tref/2+tfall-edge/2} {vdd} {tfirst+15*tref+tref/2+tfall+edge/2} 0
+ {tfirst+16*tref+e16-edge/2} 0 {tfirst+16*tref+e16+edge/2} {vdd} {tfirst+16*tref+tref/2+tfall-edge/2} {vdd} {tfirst+16*tref+tref/2+tfall+edge/2} 0
+ {tfirst+17*tref+e17-edge/2} 0 {tfirst+17*tref+e17+edge/2} {vdd} {tfirst+17*tref+tref/2+tfall-edge/2} {vdd} {tfirst+17*tref+tref/2+tfall+edge/2} 0
+ {tfirst+18*tref+e18-edge/2} 0 {tfirst+18*tref+e18+edge/2} {vdd} {tfirst+18*tref+tref/2+tfall-edge/2} {vdd} {tfirst+18*tref+tref/2+tfall+edge/2} 0
+ {tfirst+19*tref+e19-edge/2} 0 {tfirst+19*tref+e19+edge/2} {vdd} {tfirst+19*tref+tref/2+tfall-edge/2} {vdd} {tfirst+19*tref+tref/2+tfall+edge/2} 0
+ {tfirst+20*tref+e20-edge/2} 0 {tfirst+20*tref+e20+edge/2} {vdd} {tfirst+20*tref+tref/2+tfall-edge/2} {vdd} {tfirst+20*tref+tref/2+tfall+edge/2} 0
+ {tfirst+21*tref+e21-edge/2} 0 {tfirst+21*tref+e21+edge/2} {vdd} {tfirst+21*tref+tref/2+tfall-edge/2} {vdd} {tfirst+21*tref+tref/2+tfall+edge/2} 0
+ {tfirst+22*tref+e22-edge/2} 0 {tfirst+22*tref+e22+edge/2} {vdd} {tfirst+22*tref+tref/2+tfall-edge/2} {vdd} {tfirst+22*tref+tref/2+tfall+edge/2} 0
+ {tfirst+23*tref+e23-edge/2} 0 {tfirst+23*tref+e23+edge/2} {vdd} {tfirst+23*tref+tref/2+tfall-edge/2} {vdd} {tfirst+23*tref+tref/2+tfall+edge/2} 0
+ {tfirst+24*tref+e24-edge/2} 0 {tfirst+24*tref+e24+edge/2} {vdd} {tfirst+24*tref+tref/2+tfall-edge/2} {vdd} {tfirst+24*tref+tref/2+tfall+edge/2} 0
+ {tfirst+25*tref+e25-edge/2} 0 {tfirst+25*tref+e25+edge/2} {vdd} {tfirst+25*tref+tref/2+tfall-edge/2} {vdd} {tfirst+25*tref+tref/2+tfall+edge/2} 0
+ {tfirst+26*tref+e26-edge/2} 0 {tfirst+26*tref+e26+edge/2} {vdd} {tfirst+26*tref+tref/2+tfall-edge/2} {vdd} {tfirst+26*tref+tref/2+tfall+edge/2} 0
+ {tfirst+27*tref+e27-edge/2} 0 {tfirst+27*tref+e27+edge/2} {vdd} {tfirst+27*tref+tref/2+tfall-edge/2} {vdd} {tfirst+27*tref+tref/2+tfall+edge/2} 0
+ {tfirst+28*tref+e28-edge/2} 0 {tfirst+28*tref+e28+edge/2} {vdd} {tfirst+28*tref+tref/2+tfall-edge/2} {vdd} {tfirst+28*tref+tref/2+tfall+edge/2} 0
+ {tfirst+29*tref+e29-edge/2} 0 {tfirst+29*tref+e29+edge/2} {vdd} {tfirst+29*tref+tref/2+tfall-edge/2} {vdd} {tfirst+29*tref+tref/2+tfall+edge/2} 0
+ {tfirst+30*tref+e30-edge/2} 0 {tfirst+30*tref+e30+edge/2} {vdd} {tfirst+30*tref+tref/2+tfall-edge/2} {vdd} {tfirst+30*tref+tref/2+tfall+edge/2} 0
+ {tfirst+31*tref+e31-edge/2} 0 {tfirst+31*tref+e31+edge/2} {vdd} {tfirst+31*tref+tref/2+tfall-edge/2} {vdd} {tfirst+31*tref+tref/2+tfall+edge/2} 0
+ {tfirst+32*tref+e32-edge/2} 0 {tfirst+32*tref+e32+edge/2} {vdd} {tfirst+32*tref+tref/2+tfall-edge/2} {vdd} {tfirst+32*tref+tref/2+tfall+edge/2} 0
+ {tfirst+33*tref+e33-edge/2} 0 {tfirst+33*tref+e33+edge/2} {vdd} {tfirst+33*tref+tref/2+tfall-edge/2} {vdd} {tfirst+33*tref+tref/2+tfall+edge/2} 0
+ {tfirst+34*tref+e34-edge/2} 0 {tfirst+34*tref+e34+edge/2} {vdd} {tfirst+34*tref+tref/2+tfall-edge/2} {vdd} {tfirst+34*tref+tref/2+tfall+edge/2} 0
+ {tfirst+35*tref+e35-edge/2} 0 {tfirst+35*tref+e35+edge/2} {vdd} {tfirst+35*tref+tref/2+tfall-edge/2} {vdd} {tfirst+35*tref+tref/2+tfall+edge/2} 0)
rdiv divsrc div 200
vrst rst_src 0 0
rrst rst_src rst 1k

* detector under test and its loads, the charge pump at code 10 and the sign detector
xpfd ref_pfd div rst up up_b dn dn_b vdd 0 pfd
xsigndet up dn ref_pfd sign win vdd 0 signdet

* charge pump, its output held at half supply through a current sense
* Static controls pass through 1 kohm, because a source on a gate alone can stall the transient
* on the gate current's convergence. cp_en rises at 0.5 ns, after the pfd has come up, so that
* the trim held on its capacitor from the rest state is not pulled while the pfd starts.
iib vddcp ib 5u
vcp_en cp_en_src 0 pwl(0 0 0.5n 0 0.515n {vdd})
rcp_en cp_en_src cp_en 1k
vicp3 icp3_src 0 {vdd}
ricp3 icp3_src icp3 1k
vicp2 icp2_src 0 0
ricp2 icp2_src icp2 1k
vicp1 icp1_src 0 {vdd}
ricp1 icp1_src icp1 1k
vicp0 icp0_src 0 0
ricp0 icp0_src icp0 1k
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib cpout vddcp 0 cp
vsense cpout cpheld 0
vheld cpheld 0 {vdd/2}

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
cw_cpout cpout 0 {0.15f*wire}
cw_sign sign 0 {0.15f*wire}
cw_win win 0 {0.15f*wire}
cw_sign_in sign_in 0 {0.15f*wire}
cw_win_in win_in 0 {0.15f*wire}

.option method=trap
.tran 0.5p {stop} 0 {tmax} uic
.control
run
wrdata detect.txt v(ref_pfd) v(div) v(up) v(dn) v(sign) v(win) i(vsense)
rusage time
.endc
.end
