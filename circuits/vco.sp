.subckt vco vctrl ib band4 band3 band2 band1 band0 ra tap vdd vss

* band dac
Nib ib ib vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: 5 uA a fin, the unit of every leg
Nbase pb ib vss vss nmos_rvt nfin=22 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(22),1)} $ 22 fins: band 0 near 1.6 GHz at tt
Nleg0 leg0 ib vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: one band step
Nsw0 pb band0 leg0 vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: same drop as every other leg
Nleg1 leg1 ib vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: binary weight
Nsw1 pb band1 leg1 vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: same drop as every other leg
Nleg2 leg2 ib vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: binary weight
Nsw2 pb band2 leg2 vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: same drop as every other leg
Nleg3 leg3 ib vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: binary weight
Nsw3 pb band3 leg3 vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: same drop as every other leg
Nleg4 leg4 ib vss vss nmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: binary weight
Nsw4 pb band4 leg4 vss nmos_rvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: same drop as every other leg

* input filter
* The capacitor on ib puts a pole near 2 MHz at tt on the noise of the input diode and of ib_vco,
* below the band where realignment passes the ring's own noise. A deck that starts the ring under
* uic must therefore give ib its operating point with .ic.
cib ib vss {40p*cfac}

* control current
* The degeneration resistor is of the bias resistor's kind, so the control span keeps its
* ratio to the band step when rfac moves.
Nvi pb vctrl vdeg vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins slvt: conducts over the whole control range
rdeg vdeg vss {7.75k*rfac}

* starving bias
Npd pb pb vdd vdd pmos_slvt nfin=192 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(192),1)} $ 192 fins: low vsg keeps the legs saturated at ss
Npm nb pb vdd vdd pmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 fins: copy of a starving pmos
Nnd nb nb vss vss nmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 fins: copy of a starving nmos

* starved stages
Nsp1 sp1 pb vdd vdd pmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise
Nip1 r1 r7 sp1 vdd pmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nin1 r1 r7 sn1 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nsn1 sn1 nb vss vss nmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise
Nsp2 sp2 pb vdd vdd pmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise
Nip2 r2 r1 sp2 vdd pmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nin2 r2 r1 sn2 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nsn2 sn2 nb vss vss nmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise
Nsp3 sp3 pb vdd vdd pmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise
Nip3 r3 r2 sp3 vdd pmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nin3 r3 r2 sn3 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nsn3 sn3 nb vss vss nmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise
Nsp4 sp4 pb vdd vdd pmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise
Nip4 r4 r3 sp4 vdd pmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nin4 r4 r3 sn4 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 long fins: gate load sets the stage delay
Nsn4 sn4 nb vss vss nmos_slvt nfin=40 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(40),1)} $ 40 long fins: 40/192 of the sum, low flicker noise

* fixed stages
Nf1p r5 r4 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: short fixed delay
Nf1n r5 r4 vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: short fixed delay
Nf2p ra r5 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: holds ra against the realignment switch
Nf2n ra r5 vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: holds ra against the realignment switch
Nf3p r7 ra vdd vdd pmos_slvt nfin=10 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(10),1)} $ 10 fins: drives the 24-fin first starved stage, light enough on ra
Nf3n r7 ra vss vss nmos_slvt nfin=10 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(10),1)} $ 10 fins: drives the 24-fin first starved stage, light enough on ra

* tap buffer
Nt1p tb ra vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: light load on ra
Nt1n tb ra vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: light load on ra
Nt2p tap tb vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: drives the trim and outbuf inputs
Nt2n tap tb vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: drives the trim and outbuf inputs

* wire loads
cw_pb pb vss {0.15f*wire}
cw_nb nb vss {0.15f*wire}
cw_vdeg vdeg vss {0.15f*wire}
cw_leg0 leg0 vss {0.15f*wire}
cw_leg1 leg1 vss {0.15f*wire}
cw_leg2 leg2 vss {0.15f*wire}
cw_leg3 leg3 vss {0.15f*wire}
cw_leg4 leg4 vss {0.15f*wire}
cw_r1 r1 vss {0.15f*wire}
cw_r2 r2 vss {0.15f*wire}
cw_r3 r3 vss {0.15f*wire}
cw_r4 r4 vss {0.15f*wire}
cw_r5 r5 vss {0.15f*wire}
cw_r7 r7 vss {0.15f*wire}
cw_sp1 sp1 vss {0.15f*wire}
cw_sp2 sp2 vss {0.15f*wire}
cw_sp3 sp3 vss {0.15f*wire}
cw_sp4 sp4 vss {0.15f*wire}
cw_sn1 sn1 vss {0.15f*wire}
cw_sn2 sn2 vss {0.15f*wire}
cw_sn3 sn3 vss {0.15f*wire}
cw_sn4 sn4 vss {0.15f*wire}
cw_tb tb vss {0.15f*wire}
.ends vco
