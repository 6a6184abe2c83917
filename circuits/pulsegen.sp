.subckt pulsegen ref_pg ra_en pulse pulse_b vdd vss

* reference inversion
Ngp1 ref_pg_b ref_pg vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: small load on ref_pg
Ngn1 ref_pg_b ref_pg vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: small load on ref_pg

* window opening
* the opening ramp scales with rfac and cfac, the closing ramp with rfac and gate charge only. the
* window width is their difference, which spreads far less over the corners than a gate delay.
Rop ref_pg_b ramp_open {3.0k*rfac}
Cop ramp_open vss {4f*cfac}
Nop1 open_p enable_b vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked pull-up of the nor
Nop2 open ramp_open open_p vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked pull-up of the nor
Non1 open ramp_open vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light load on the ramp
Non2 open enable_b vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds the window shut

* window closing
Rcl ref_pg_b ramp_close {38k*rfac}
Ncp1 close_b ramp_close vdd vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: gate charge sets the closing delay
Ncn1 close_b ramp_close vss vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: gate charge sets the closing delay
Ncp2 close close_b vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: sharp closing edge
Ncn2 close close_b vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: sharp closing edge
Ncp3 close_d close vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: latch clock only
Ncn3 close_d close vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: latch clock only

* enable latch
* the latch is open only from the end of the window to the delayed fall of ref_pg, so ra_en is
* sampled on that fall and a change never cuts a window.
Nlp1 hold close ra_en vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: latch input
Nln1 hold close_d ra_en vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: latch input
Nlp2 enable_b hold vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: drives the nor only
Nln2 enable_b hold vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: drives the nor only
Nlp3 hold enable_b vdd vdd pmos_rvt nfin=1 l=60n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak keeper
Nln3 hold enable_b vss vss nmos_rvt nfin=1 l=60n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin long: weak keeper

* window gate and outputs
Nwp1 window_b open vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand pull-up
Nwp2 window_b close vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand pull-up
Nwn1 window_b open stack vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: stacked pull-down
Nwn2 stack close vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: stacked pull-down
Npp1 pulse window_b vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: switch gates, edges well inside the window
Npn1 pulse window_b vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: switch gates, edges well inside the window
Nbn1 window_b vdd pulse_b vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: pass delay equals the pulse inverter
Nbp1 window_b vss pulse_b vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: pass delay equals the pulse inverter

cw_ref_pg_b ref_pg_b vss {0.15f*wire}
cw_ramp_open ramp_open vss {0.15f*wire}
cw_open_p open_p vss {0.15f*wire}
cw_open open vss {0.15f*wire}
cw_ramp_close ramp_close vss {0.15f*wire}
cw_close_b close_b vss {0.15f*wire}
cw_close close vss {0.15f*wire}
cw_close_d close_d vss {0.15f*wire}
cw_hold hold vss {0.15f*wire}
cw_enable_b enable_b vss {0.15f*wire}
cw_window_b window_b vss {0.15f*wire}
cw_stack stack vss {0.15f*wire}
.ends pulsegen
