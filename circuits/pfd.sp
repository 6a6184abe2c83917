.subckt pfd ref_pfd div rst up up_b dn dn_b vdd vss

* shared precharge source
* The divider pulse is short, so div can fall before the reset. Npre cuts both precharge paths
* while rs is high, or the precharge would fight the reset and can hold dn up at ff.
Npre pre rs vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: feeds both precharge devices

* reference flip-flop
Nrp1 xr ref_pfd pre vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: precharge has most of a period
Nrn1 xr rs vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: full swing on its gate, so its threshold offset moves the reset by a fraction of a picosecond
Nrp2 yr xr vdd vdd pmos_lvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins lvt: quick release of the output after the reset, which also loads yr
Nrn2 yr ref_pfd rn1 vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: quick set, and half the offset of 3 fins on the set path
Nrn3 rn1 xr vss vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: stack partner of the input device

* divider flip-flop
Ndp1 xd div pre vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: precharge has most of a period
Ndn1 xd rs vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: same as Nrn1
Ndp2 yd xd vdd vdd pmos_lvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins lvt: same as Nrp2
Ndn2 yd div dn1 vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: same as Nrn2, same load on both inputs
Ndn3 dn1 xd vss vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: stack partner of the input device

* delayed reset
* Most of the reset pulse is the ramp on clr, read at the threshold of Nrs against the weak, long
* Nrsp. That threshold drops at 125 C while the resistor grows at ss, so the pulse spreads far less
* over the corners than a chain of gates would. One device reads the ramp for both flip-flops and
* the inverter gives rs a sharp edge, so a threshold offset moves the reset of up and dn together.
Ncp1 cp1 yr vdd vdd pmos_slvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins slvt: quick start of the reset ramp
Ncp2 both yd cp1 vdd pmos_slvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins slvt: quick start of the reset ramp
Nbn1 both yr vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: empties both as soon as yr is high again
Nbn2 both yd vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: same as Nbn1
rclr both clr {16k*rfac} $ 16 kohm: sets the reset pulse, about 38 ps at tt
Nrs rsb clr vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins long: its threshold times the reset, and its gate is most of the ramp load
Nrsp rsb clr vdd vdd pmos_rvt nfin=1 l=240n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin, 240 nm: weak, so rsb falls close to the threshold of Nrs
* Nrsq pulls rsb back up once both has fallen, so the flip-flops are armed again without
* waiting for clr to drain. Nrsr opens that path while rst holds rsb low.
Nrsq rsb both rq vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: restores rsb after the reset
Nrsr rq rst vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: series partner of Nrsq
Nrst rsb rst vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: holds both flip-flops clear while rst is high
Nrip rs rsb vdd vdd pmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: drives both reset devices and the precharge source
Nrin rs rsb vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: release is not timed

* outputs
* The pass gate in front of each output inverter matches the first inverter of the complement,
* so up and up_b (dn and dn_b) cross together at the cp steering pairs. The cp puts a 32-fin
* pmos gate on up and a 16-fin nmos gate on dn. Ndm adds a pmos gate to dn so that up and dn reach
* the signdet together, because it compares their rising edges. A change of the cp steering gates
* needs a new dummy size. Nue is stronger than Nuf because the pmos pair switches low on the
* swing of up_b and the nmos pair high on that of dn, which leaves the pump 2 ps of static offset
* with equal inverters.
Nua up_a yr vdd vdd pmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: first inverter of up_b, half the offset of 3 fins
Nub up_a yr vss vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: first inverter of up_b
Nug yr vdd up_t vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: pass delay equals the first inverter of up_b
Nuh yr vss up_t vdd pmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: pass delay equals the first inverter of up_b
Nuc up up_t vdd vdd pmos_rvt nfin=14 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(14),1)} $ 14 fins: cp steering gate and signdet, same as dn
Nud up up_t vss vss nmos_rvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: cp steering gate and signdet, same as dn
Nue up_b up_a vdd vdd pmos_rvt nfin=24 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 fins: quick rise of up_b sets the end of the up current
Nuf up_b up_a vss vss nmos_rvt nfin=11 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(11),1)} $ 11 fins: slower fall of up_b, tuned for the pump's static offset
Nda dn_a yd vdd vdd pmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: first inverter of dn_b, same load on yd as on yr
Ndb dn_a yd vss vss nmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: first inverter of dn_b, same load on yd as on yr
Ndg yd vdd dn_t vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: pass delay a little under the first inverter of dn_b, whose load is lighter
Ndh yd vss dn_t vdd pmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: pass delay a little under the first inverter of dn_b, whose load is lighter
Ndc dn dn_t vdd vdd pmos_rvt nfin=14 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(14),1)} $ 14 fins: cp steering gate and signdet, same as up
Ndd dn dn_t vss vss nmos_rvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: cp steering gate and signdet, same as up
Ndm vdd dn vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins slvt: dummy gate, up and dn reach the signdet together with the pump at rest
Nde dn_b dn_a vdd vdd pmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: 16-fin cp nmos steering gate
Ndf dn_b dn_a vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: 16-fin cp nmos steering gate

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
cw_rsb rsb vss {0.15f*wire}
cw_rq rq vss {0.15f*wire}
cw_rs rs vss {0.15f*wire}
cw_up_t up_t vss {0.15f*wire}
cw_dn_t dn_t vss {0.15f*wire}
cw_up_a up_a vss {0.15f*wire}
cw_dn_a dn_a vss {0.15f*wire}
.ends pfd
