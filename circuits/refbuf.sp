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

* replica of the trim at code 32
Nri1p copy_x1 copy_tap vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ same as trim Ni1p
Nri1n copy_x1 copy_tap vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Ni1n
Nri2p copy_x2 copy_x1 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ same as trim Ni2p
Nri2n copy_x2 copy_x1 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Ni2n
Nri3p copy_x3 copy_x2 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ same as trim Ni3p
Nri3n copy_x3 copy_x2 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Ni3n
Nri4p copy_x4 copy_x3 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ same as trim Ni4p
Nri4n copy_x4 copy_x3 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Ni4n
Nri5p copy_x5 copy_x4 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ same as trim Ni5p
Nri5n copy_x5 copy_x4 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ same as trim Ni5n
Nri6p copy_dclk copy_x5 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Ni6p
Nri6n copy_dclk copy_x5 vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ same as trim Ni6n
Nrs5 copy_y5 vdd vss vss nmos_rvt nfin=90 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(90),1)} $ same as trim Ns5
Nrc5a copy_y5 copy_x1 copy_y5 vss nmos_slvt nfin=36 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(36),1)} $ same as trim Nc5a
Nrc5b copy_y5 copy_x2 copy_y5 vss nmos_slvt nfin=36 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(36),1)} $ same as trim Nc5b
Nrc5c copy_y5 copy_x3 copy_y5 vss nmos_slvt nfin=48 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ same as trim Nc5c
Nrc5d copy_y5 copy_x4 copy_y5 vss nmos_slvt nfin=36 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(36),1)} $ same as trim Nc5d
Nrc5e copy_y5 copy_x5 copy_y5 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ same as trim Nc5e
Nrs4 copy_y4 vss vss vss nmos_rvt nfin=48 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ same as trim Ns4
Nrc4a copy_y4 copy_x4 copy_y4 vss nmos_slvt nfin=48 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ same as trim Nc4a
Nrc4b copy_y4 copy_x5 copy_y4 vss nmos_slvt nfin=48 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ same as trim Nc4b
Nrs3 copy_y3 vss vss vss nmos_rvt nfin=24 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ same as trim Ns3
Nrc3a copy_y3 copy_x1 copy_y3 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ same as trim Nc3a
Nrc3b copy_y3 copy_x2 copy_y3 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ same as trim Nc3b
Nrs2 copy_y2 vss vss vss nmos_rvt nfin=9 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(9),1)} $ same as trim Ns2
Nrc2 copy_y2 copy_x1 copy_y2 vss nmos_slvt nfin=18 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(18),1)} $ same as trim Nc2
Nrs1 copy_y1 vss vss vss nmos_rvt nfin=5 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(5),1)} $ same as trim Ns1
Nrc1 copy_y1 copy_x1 copy_y1 vss nmos_slvt nfin=10 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(10),1)} $ same as trim Nc1
Nrs0 copy_y0 vss vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ same as trim Ns0
Nrc0 copy_y0 copy_x1 copy_y0 vss nmos_slvt nfin=6 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ same as trim Nc0
rr_y5 copy_y5 vdd {40k*rfac}
rr_y4 copy_y4 vdd {40k*rfac}
rr_y3 copy_y3 vdd {40k*rfac}
rr_y2 copy_y2 vdd {40k*rfac}
rr_y1 copy_y1 vdd {40k*rfac}
rr_y0 copy_y0 vdd {40k*rfac}

* divider clock load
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
cw_copy_y5 copy_y5 vss {0.15f*wire}
cw_copy_y4 copy_y4 vss {0.15f*wire}
cw_copy_y3 copy_y3 vss {0.15f*wire}
cw_copy_y2 copy_y2 vss {0.15f*wire}
cw_copy_y1 copy_y1 vss {0.15f*wire}
cw_copy_y0 copy_y0 vss {0.15f*wire}
cw_copy_dclk copy_dclk vss {0.15f*wire}
cw_copy_dload copy_dload vss {0.15f*wire}
cw_copy_dclkb copy_dclkb vss {0.15f*wire}
cw_copy_ogu1 copy_ogu1 vss {0.15f*wire}
.ends refbuf
