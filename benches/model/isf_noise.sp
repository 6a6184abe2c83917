ring held at points of its cycle, noise into its nodes and into ib_vco
.include ../../circuits/vco.sp
.include ../../circuits/bias.sp
.include ../../circuits/raswitch.sp
.param b4=1 b3=0 b2=1 b1=0 b0=0 vc=0.25

* ring with its bias and the open switch
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco
xbias refck vdd 0 0 ib_bias ib_cp vhold vdd 0 bias
vsense_ib ib_bias ib_vco 0
xswitch 0 ra 0 vdd vdd 0 raswitch
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n

* The trim and outbuf on tap are left out, because the trim's switched loads float at dc and
* send every operating point into gmin stepping. Their gates carry no noise into the held nodes.

* top-level wire loads
cw_ra ra 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_vctrl vctrl 0 {0.15f*wire}
cw_ib_vco ib_vco 0 {0.15f*wire}
cw_ib_cp ib_cp 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}

* supply, reference clock held low, control voltage
vsupply vdd 0 {vdd}
vref refsrc 0 0
rref refsrc refck 200
vctl vctlsrc 0 dc {vc} ac 1
rctl vctlsrc vctrl {4k*rfac}

* band code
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

* ring nodes held where the running ring has them
* The current into each sensed node is read through a unit transresistance, which adds no noise.
vheld_r1 xvco.r1 0 0
vheld_r2 xvco.r2 0 dc 0 ac 0
vheld_r3 xvco.r3 0 0
vheld_r4 xvco.r4 0 0
vheld_r5 xvco.r5 0 dc 0 ac 0
vheld_ra ra 0 0
vheld_r7 xvco.r7 0 0
vheld_pb xvco.pb 0 0
vheld_nb xvco.nb 0 0
hsense_r2 sense_r2 0 vheld_r2 1
hsense_r5 sense_r5 0 vheld_r5 1
hsense_pb sense_pb 0 vheld_pb 1
hsense_nb sense_nb 0 vheld_nb 1

* Every operating point here needs gmin stepping, so the plain Newton attempt is skipped.
.option noopiter
.control
set filetype=ascii
* analyses added with the cycle points
.endc
.end
