.subckt signdet up dn ref_pfd sign win vdd vss

* arbiter
Nau1 grant_up_b up vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: 15 mV offset at 1 sigma, decides within the reset pulse
Nau2 grant_up_b grant_dn_b vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: cross-coupled, mirrors Nad2
Nau3 grant_up_b up au1 vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: 15 mV offset at 1 sigma, decides within the reset pulse
Nau4 au1 grant_dn_b vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: cross-coupled, mirrors Nad4
Nad1 grant_dn_b dn vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: 15 mV offset at 1 sigma, decides within the reset pulse
Nad2 grant_dn_b grant_up_b vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: cross-coupled, mirrors Nau2
Nad3 grant_dn_b dn ad1 vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: 15 mV offset at 1 sigma, decides within the reset pulse
Nad4 ad1 grant_up_b vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: cross-coupled, mirrors Nau4

* metastability filter
* Each grant passes only once its own arbiter node sits a threshold below the other. The filter
* also keeps the memory state off the arbiter nodes, which would otherwise favour the last winner.
Nfu1 grant_up grant_up_b grant_dn_b vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: passes the grant quickly, same load on both arbiter nodes
Nfu2 grant_up grant_up_b vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: equal arbiter loads
Nfd1 grant_dn grant_dn_b grant_up_b vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: passes the grant quickly, same load on both arbiter nodes
Nfd2 grant_dn grant_dn_b vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: equal arbiter loads

* sign memory
Nmp1 held held_b vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak, a grant overrides it
Nmn1 held held_b vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak, a grant overrides it
Nmp2 held_b held vdd vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak, a grant overrides it
Nmn2 held_b held vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak, a grant overrides it
Nms held_b grant_up vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: overrides the latch within the reset pulse
Nmr held grant_dn vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: overrides the latch within the reset pulse

* sign retiming on the falling reference edge
Nsa1 sa1 held_b vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: data settles within half a period
Nsa2 sx ref_pfd sa1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: small clock load
Nsa3 sx held_b vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: data settles within half a period
Nsb1 sy ref_pfd vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: small clock load
Nsb2 sy sx sb2 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sy must rise before the output stage opens
Nsb3 sb2 ref_pfd vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: clock device on the supply side, so no charge is shared into sy
Nsc1 sc1 sy vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light logic load
Nsc2 sign ref_pfd sc1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: clock device next to the output, so no charge is shared while holding
Nsc3 sign sy vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light logic load

* first edge, delayed
Nfp1 fp1 up vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
Nfp2 first_b dn fp1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
Nfn1 first_b up vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
Nfn2 first_b dn vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
rfirst first_b first_ramp {20k*rfac} $ 20 kohm: sets the window threshold, about 22 ps at tt
Ndp first_d first_ramp vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: trips high on the ramp, which tracks over corners
Ndn first_d first_ramp vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: falling edge is not timed

* window sampler, clocked by the delayed first edge
* The first stage is a nand of up and dn, so the sample is high when the second edge is still missing.
Nwa1 wa1 up vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
Nwa2 wa1 dn vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
Nwa3 wx first_d wa1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: precharge has the whole gap between pulses
Nwa4 wx up wa4 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
Nwa5 wa4 dn vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same load on up and dn
Nwb1 wy first_d vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: precharge has the whole gap between pulses
Nwb2 wy wx wb2 vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: quick evaluation keeps the dip on wide short
Nwb3 wb2 first_d vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: quick evaluation keeps the dip on wide short
Nwc1 wide wy vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: one gate of load
Nwc2 wide first_d wc2 vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak clock device keeps the dip on wide small when the sample is high
Nwc3 wc2 wy vss vss nmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak, keeps the dip on wide small when the sample is high

* win retiming on the falling reference edge
* No input stage is needed here. wide can only rise while the reference is low, because a sample
* taken in that half always finds the second edge missing.
Nxb1 xy ref_pfd vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: small clock load
Nxb2 xy wide xb2 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: xy must rise before the output stage opens
Nxb3 xb2 ref_pfd vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: clock device on the supply side, so no charge is shared into xy
Nxc1 xc1 xy vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light logic load
Nxc2 win ref_pfd xc1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: clock device next to the output, so no charge is shared while holding
Nxc3 win xy vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light logic load

* wire loads
cw_grant_up_b grant_up_b vss {0.15f*wire}
cw_grant_dn_b grant_dn_b vss {0.15f*wire}
cw_au1 au1 vss {0.15f*wire}
cw_ad1 ad1 vss {0.15f*wire}
cw_grant_up grant_up vss {0.15f*wire}
cw_grant_dn grant_dn vss {0.15f*wire}
cw_held held vss {0.15f*wire}
cw_held_b held_b vss {0.15f*wire}
cw_sa1 sa1 vss {0.15f*wire}
cw_sx sx vss {0.15f*wire}
cw_sy sy vss {0.15f*wire}
cw_sb2 sb2 vss {0.15f*wire}
cw_sc1 sc1 vss {0.15f*wire}
cw_fp1 fp1 vss {0.15f*wire}
cw_first_b first_b vss {0.15f*wire}
cw_first_ramp first_ramp vss {0.15f*wire}
cw_first_d first_d vss {0.15f*wire}
cw_wa1 wa1 vss {0.15f*wire}
cw_wx wx vss {0.15f*wire}
cw_wa4 wa4 vss {0.15f*wire}
cw_wy wy vss {0.15f*wire}
cw_wb2 wb2 vss {0.15f*wire}
cw_wc2 wc2 vss {0.15f*wire}
cw_wide wide vss {0.15f*wire}
cw_xy xy vss {0.15f*wire}
cw_xb2 xb2 vss {0.15f*wire}
cw_xc1 xc1 vss {0.15f*wire}
.ends signdet
