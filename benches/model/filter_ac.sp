impedance of the vctrl node: loop filter, window comparators, pump output and ring control input
.include ../../circuits/lpf.sp
.include ../../circuits/vwin.sp
.include ../../circuits/cp.sp
.include ../../circuits/vco.sp
.param b4=1 b3=0 b2=1 b1=0 b0=0
vsupply vdd 0 {vdd}

* loop filter, hold open
vhold vhold 0 {vdd/2}
vholdctl hold 0 0
vacq acq 0 0
xlpf vctrl vhold hold acq vdd 0 lpf

* window comparators, refck held high (resting), as between decisions
vrefck refs 0 {vdd}
rrefck refs refck 200
xvwin vctrl refck vlow vhigh vdd 0 vwin
clow vlow 0 0.5f
chigh vhigh 0 0.5f

* charge pump enabled at code 10 with both steering switches off
* Static controls pass through 1 kohm, as in the detector deck.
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
vup up_src 0 0
rup up_src up 200
vupb up_b_src 0 {vdd}
rupb up_b_src up_b 200
vdn dn_src 0 0
rdn dn_src dn 200
vdnb dn_b_src 0 {vdd}
rdnb dn_b_src dn_b 200
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib vctrl vdd 0 cp

* ring with its control input on vctrl, band 20, ib_vco from an ideal 40 uA as the bias gives it
iibvco vdd ib_vco 40u
vband4 band4src 0 {b4*vdd}
rband4 band4src band4 1k
vband3 band3src 0 {b3*vdd}
rband3 band3src band3 1k
vband2 band2src 0 {b2*vdd}
rband2 band2src band2 1k
vband1 band1src 0 {b1*vdd}
rband1 band1src band1 1k
vband0 band0src 0 {b0*vdd}
rband0 band0src band0 1k
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco

* vctrl held at half supply through 10 Mohm; a 1 A ac current drives it
vstart start 0 {vdd/2}
rstart vctrl start 10meg
iprobe 0 vctrl dc 0 ac 1

* wire loads
cw_vctrl vctrl 0 {0.15f*wire}
cw_refck refck 0 {0.15f*wire}
cw_vlow vlow 0 {0.15f*wire}
cw_vhigh vhigh 0 {0.15f*wire}
cw_up up 0 {0.15f*wire}
cw_up_b up_b 0 {0.15f*wire}
cw_dn dn 0 {0.15f*wire}
cw_dn_b dn_b 0 {0.15f*wire}
cw_ib ib 0 {0.15f*wire}
cw_ib_vco ib_vco 0 {0.15f*wire}
cw_ra ra 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}

* The pump and the ring need gmin stepping for their operating point, as in their own testbenches.
.option rshunt=1e10 noopiter
.control
op
let supply = v(vdd)
set supply = "$&supply"
let vctrl_op = v(vctrl)
echo "vctrl_op = $&vctrl_op"
ac dec 20 1e5 1e8
let real = real(v(vctrl))
let imag = imag(v(vctrl))
wrdata acq_low.txt real imag
alter vacq dc = $supply
ac dec 20 1e5 1e8
let real = real(v(vctrl))
let imag = imag(v(vctrl))
wrdata acq_high.txt real imag
rusage time
.endc
.end
