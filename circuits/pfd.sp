.subckt pfd ref_pfd div rst up up_b dn dn_b vdd vss

* shared precharge source
* The divider pulse is short, so div can fall before the reset. Npre cuts both precharge paths
* while clr is high, or the precharge would fight the reset and can hold dn up at ff.
Npre pre clr vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: feeds both precharge devices, light load on the clr ramp

* reference flip-flop
Nrp1 xr ref_pfd pre vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: precharge has most of a period
Nrn1 xr clr vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins long: its threshold times the reset, and its gate is most of the ramp load
Nrp2 yr xr vdd vdd pmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins lvt: quick release of the output after the reset
Nrn2 yr ref_pfd rn1 vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: quick set, same load on both inputs
Nrn3 rn1 xr vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: stack partner of the input device

* divider flip-flop
Ndp1 xd div pre vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: precharge has most of a period
Ndn1 xd clr vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins long: its threshold times the reset, and its gate is most of the ramp load
Ndp2 yd xd vdd vdd pmos_lvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins lvt: quick release of the output after the reset
Ndn2 yd div dn1 vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: quick set, same load on both inputs
Ndn3 dn1 xd vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: stack partner of the input device

* delayed reset
* Most of the reset pulse is the ramp on clr, read at the threshold of Nrn1 and Ndn1. That
* threshold drops at 125 C while the resistor grows at ss, so the pulse spreads far less over
* the corners than a chain of gates would.
Ncp1 cp1 yr vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins slvt: quick start of the reset ramp
Ncp2 both yd cp1 vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins slvt: quick start of the reset ramp
Ncr vdd rst both vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins slvt: holds clr near 0.5 V, enough to keep both flip-flops clear
rdown both vss {100k*rfac} $ 100 kohm: empties clr within a few hundred ps, little current during the pulse
rclr both clr {44k*rfac} $ 44 kohm: sets the reset pulse, about 40 ps at tt

* outputs
* The pass gate in front of each output inverter matches the first inverter of the complement,
* so up and up_b (dn and dn_b) cross together at the cp steering pairs. The cp puts a 32-fin
* pmos gate on up and a 16-fin nmos gate on dn. Ndm adds a pmos gate to dn so that both see
* about the same load at every corner, because the signdet compares their rising edges. A change
* of the cp steering gates needs a new dummy size.
Nua up_a yr vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: first inverter of up_b, light load on yr
Nub up_a yr vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: first inverter of up_b, light load on yr
Nug yr vdd up_t vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: pass delay equals the first inverter of up_b
Nuh yr vss up_t vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: pass delay equals the first inverter of up_b
Nuc up up_t vdd vdd pmos_rvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: cp steering gate and signdet, same as dn
Nud up up_t vss vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: cp steering gate and signdet, same as dn
Nue up_b up_a vdd vdd pmos_rvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: 32-fin cp pmos steering gate
Nuf up_b up_a vss vss nmos_rvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: 32-fin cp pmos steering gate
Nda dn_a yd vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: first inverter of dn_b, same load on yd as on yr
Ndb dn_a yd vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: first inverter of dn_b, same load on yd as on yr
Ndg yd vdd dn_t vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: pass delay a little under the first inverter of dn_b, whose load is lighter
Ndh yd vss dn_t vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: pass delay a little under the first inverter of dn_b, whose load is lighter
Ndc dn dn_t vdd vdd pmos_rvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: cp steering gate and signdet, same as up
Ndd dn dn_t vss vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: cp steering gate and signdet, same as up
Ndm vdd dn vdd vdd pmos_slvt nfin=22 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(22),1)} $ 22 fins slvt: dummy gate, so dn carries about the load that the 32-fin cp pmos puts on up
Nde dn_b dn_a vdd vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: 16-fin cp nmos steering gate
Ndf dn_b dn_a vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: 16-fin cp nmos steering gate

* wire loads
cw_pre pre vss {0.15f*wire}
cw_xr xr vss {0.15f*wire}
cw_yr yr vss {0.15f*wire}
cw_rn1 rn1 vss {0.15f*wire}
cw_xd xd vss {0.15f*wire}
cw_yd yd vss {0.15f*wire}
cw_dn1 dn1 vss {0.15f*wire}
cw_cp1 cp1 vss {0.15f*wire}
cw_both both vss {0.15f*wire}
cw_clr clr vss {0.15f*wire}
cw_up_t up_t vss {0.15f*wire}
cw_dn_t dn_t vss {0.15f*wire}
cw_up_a up_a vss {0.15f*wire}
cw_dn_a dn_a vss {0.15f*wire}
.ends pfd
