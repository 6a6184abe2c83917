.subckt refbuf refin ref_pfd ref_pg ref_ra vdd vss

* input stage
Nip refin_b refin vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: small load on the reference spine
Nin refin_b refin vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: small load on the reference spine

* pulse generator and bias clock
Ngp ref_pg refin_b vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: pulsegen and the bias switches
Ngn ref_pg refin_b vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: pulsegen and the bias switches

* realignment edge
* the ramp on the ideal capacitor slows with rfac and cfac as the window opening in pulsegen
* does, which holds the lead of the window over ref_ra at every corner.
Rra refin_b ramp {35.8k*rfac}
Cra ramp vss {1.1f*cfac}
Nap ra_b ramp vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: gate charge on the ramp sets the lead
Nan ra_b ramp vss vss nmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: gate charge on the ramp sets the lead
Nbp ra_d ra_b vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: predriver
Nbn ra_d ra_b vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: predriver
Ndp ref_ra ra_d vdd vdd pmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: edge under 15 ps through the switch into ra
Ndn ref_ra ra_d vss vss nmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: edge under 15 ps through the switch into ra

* replica of the tap buffer, loaded by the trim and outbuf inputs
Nrt1p copy_tb ref_ra vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as vco Nt1p
Nrt1n copy_tb ref_ra vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as vco Nt1n
Nrt2p copy_tap copy_tb vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as vco Nt2p
Nrt2n copy_tap copy_tb vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as vco Nt2n
Nrop1 copy_s1 copy_tap vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as outbuf Nop1
Nron1 copy_s1 copy_tap vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as outbuf Non1

* replica of the trim at code 64
Nri1p copy_x1 copy_tap vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ same as trim Ni1p
Nri1n copy_x1 copy_tap vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Ni1n
Nri2p copy_x2 copy_x1 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Ni2p
Nri2n copy_x2 copy_x1 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ same as trim Ni2n
Nri3p copy_x3 copy_x2 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Ni3p
Nri3n copy_x3 copy_x2 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ same as trim Ni3n
Nri4p copy_x4 copy_x3 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Ni4p
Nri4n copy_x4 copy_x3 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ same as trim Ni4n
Nri5p copy_x5 copy_x4 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Ni5p
Nri5n copy_x5 copy_x4 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ same as trim Ni5n
Nri6p copy_dclk copy_x5 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Ni6p
Nri6n copy_dclk copy_x5 vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Ni6n
Nrb0n copy_y0 vss vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nb0n
Nrb0p copy_y0 vss vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nb0p
Nrb02 copy_y0 copy_x2 copy_y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nb02
Nrb03 copy_y0 copy_x3 copy_y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nb03
Nrb04 copy_y0 copy_x4 copy_y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nb04
Nrb05 copy_y0 copy_x5 copy_y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nb05
Nrb1n copy_y1 vss vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nb1n
Nrb1p copy_y1 vss vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nb1p
Nrb12 copy_y1 copy_x2 copy_y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nb12
Nrb13 copy_y1 copy_x3 copy_y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nb13
Nrb14 copy_y1 copy_x4 copy_y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nb14
Nrb15 copy_y1 copy_x5 copy_y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nb15
Nrb2n copy_y2 vss vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Nb2n
Nrb2p copy_y2 vss vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nb2p
Nrb22 copy_y2 copy_x2 copy_y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Nb22
Nrb23 copy_y2 copy_x3 copy_y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Nb23
Nrb24 copy_y2 copy_x4 copy_y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Nb24
Nrb25 copy_y2 copy_x5 copy_y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Nb25
Nrb3n copy_y3 vss vss vss nmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Nb3n
Nrb3p copy_y3 vss vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Nb3p
Nrb32 copy_y3 copy_x2 copy_y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Nb32
Nrb33 copy_y3 copy_x3 copy_y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Nb33
Nrb34 copy_y3 copy_x4 copy_y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Nb34
Nrb35 copy_y3 copy_x5 copy_y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Nb35
Nrb4n copy_y4 vss vss vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nb4n
Nrb4p copy_y4 vss vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ same as trim Nb4p
Nrb42 copy_y4 copy_x2 copy_y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nb42
Nrb43 copy_y4 copy_x3 copy_y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nb43
Nrb44 copy_y4 copy_x4 copy_y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nb44
Nrb45 copy_y4 copy_x5 copy_y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nb45
Nrd5p copy_t5b vss vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nd5p
Nrd5n copy_t5b vss vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ same as trim Nd5n
Nrd1a copy_t1 copy_yu2 vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd1a
Nrd1b copy_t1 copy_t5b vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd1b
Nrd1c copy_t1 copy_yu2 copy_d1 vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd1c
Nrd1d copy_d1 copy_t5b vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd1d
Nrd3a copy_d3 copy_yu2 vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd3a
Nrd3b copy_t3 copy_t5b copy_d3 vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd3b
Nrd3c copy_t3 copy_yu2 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd3c
Nrd3d copy_t3 copy_t5b vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Nd3d
Nru1n copy_yu1 copy_t1 vss vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu1n
Nru1p copy_yu1 copy_t1 vdd vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nu1p
Nru12 copy_yu1 copy_x2 copy_yu1 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu12
Nru13 copy_yu1 copy_x3 copy_yu1 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu13
Nru14 copy_yu1 copy_x4 copy_yu1 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu14
Nru15 copy_yu1 copy_x5 copy_yu1 vss nmos_slvt nfin=31 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(31),1)} $ same as trim Nu15
Nru2n copy_yu2 vdd vss vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu2n
Nru2p copy_yu2 vdd vdd vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nu2p
Nru22 copy_yu2 copy_x2 copy_yu2 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu22
Nru23 copy_yu2 copy_x3 copy_yu2 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu23
Nru24 copy_yu2 copy_x4 copy_yu2 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu24
Nru25 copy_yu2 copy_x5 copy_yu2 vss nmos_slvt nfin=31 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(31),1)} $ same as trim Nu25
Nru3n copy_yu3 copy_t3 vss vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu3n
Nru3p copy_yu3 copy_t3 vdd vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ same as trim Nu3p
Nru32 copy_yu3 copy_x2 copy_yu3 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu32
Nru33 copy_yu3 copy_x3 copy_yu3 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu33
Nru34 copy_yu3 copy_x4 copy_yu3 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ same as trim Nu34
Nru35 copy_yu3 copy_x5 copy_yu3 vss nmos_slvt nfin=31 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(31),1)} $ same as trim Nu35

* divider clock load
* copy_dload stands for the nine nets that these gates drive in the counter and carries their wire
* loads. with the load of one net it fell so fast at ff that the charge coupled in from copy_dclk
* through the gates stopped the transient with a time step too small.
Nrlp copy_dload copy_dclk vdd vdd pmos_rvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: pmos gates on dclk in the divider counter
Nrln copy_dload copy_dclk vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: nmos gates on dclk in the divider counter

* replica of the divider output gate, enable held on
Nroga copy_dclkb copy_dclk vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as divider Noga
Nrogb copy_dclkb copy_dclk vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as divider Nogb
Nrogc ref_pfd copy_dclkb copy_ogu1 vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as divider Nogc
Nrogd copy_ogu1 vss vdd vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as divider Nogd
Nroge ref_pfd copy_dclkb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as divider Noge
Nrogf ref_pfd vss vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as divider Nogf

cw_refin_b refin_b vss {0.15f*wire}
cw_ramp ramp vss {0.15f*wire}
cw_ra_b ra_b vss {0.15f*wire}
cw_ra_d ra_d vss {0.15f*wire}
cw_copy_tb copy_tb vss {0.15f*wire}
cw_copy_tap copy_tap vss {0.15f*wire}
cw_copy_s1 copy_s1 vss {0.15f*wire}
cw_copy_x1 copy_x1 vss {0.15f*wire}
cw_copy_x2 copy_x2 vss {0.15f*wire}
cw_copy_x3 copy_x3 vss {0.15f*wire}
cw_copy_x4 copy_x4 vss {0.15f*wire}
cw_copy_x5 copy_x5 vss {0.15f*wire}
cw_copy_y0 copy_y0 vss {0.15f*wire}
cw_copy_y1 copy_y1 vss {0.15f*wire}
cw_copy_y2 copy_y2 vss {0.15f*wire}
cw_copy_y3 copy_y3 vss {0.15f*wire}
cw_copy_y4 copy_y4 vss {0.15f*wire}
cw_copy_t5b copy_t5b vss {0.15f*wire}
cw_copy_t1 copy_t1 vss {0.15f*wire}
cw_copy_d1 copy_d1 vss {0.15f*wire}
cw_copy_d3 copy_d3 vss {0.15f*wire}
cw_copy_t3 copy_t3 vss {0.15f*wire}
cw_copy_yu1 copy_yu1 vss {0.15f*wire}
cw_copy_yu2 copy_yu2 vss {0.15f*wire}
cw_copy_yu3 copy_yu3 vss {0.15f*wire}
cw_copy_dclk copy_dclk vss {0.15f*wire}
cw_copy_dload copy_dload vss {1.35f*wire}
cw_copy_dclkb copy_dclkb vss {0.15f*wire}
cw_copy_ogu1 copy_ogu1 vss {0.15f*wire}
.ends refbuf
