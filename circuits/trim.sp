.subckt trim tap trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd vss

* delay chain
* every inner node has a weak pull-down and carries loads, so both dclk edges move with the code
* and the dclk high time stays near half a period. loads only on the nodes that fall after a rising
* tap edge cut the high time to 35 ps at code 63, too short for the divider.
Ni1p x1 tap vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: x1 recovers before the next edge at 4 GHz
Ni1n x1 tap vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sets the fall against the loads
Ni2p x2 x1 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: x2 recovers before the next edge at 4 GHz
Ni2n x2 x1 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sets the fall against the loads
Ni3p x3 x2 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: x3 recovers before the next edge at 4 GHz
Ni3n x3 x2 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sets the fall against the loads
Ni4p x4 x3 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: x4 recovers before the next edge at 4 GHz
Ni4n x4 x3 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sets the fall against the loads
Ni5p x5 x4 vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: x5 recovers before the next edge at 4 GHz
Ni5n x5 x4 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sets the fall against the loads

* divider clock driver
Ni6p dclk x5 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: sharp rising dclk into the divider clock input
Ni6n dclk x5 vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: sharp falling dclk for the falling-edge stages

* switched loads
* mos gates are used as loads because their charge falls at ss and rises at ff, which cancels most
* of the drive spread, whereas ideal capacitors would add the cfac spread. bit 5 is spread over all
* nodes, so that it slows every other bit by a similar fraction. bits 0 to 2 sit on x1, whose input
* is tap, because a load on the node ahead of another bit's node makes that bit heavier.
Ns5 y5 trim5 vss vss nmos_rvt nfin=90 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(90),1)} $ 90 fins: half the bit 5 load, keeps y5 near ground
Nc5a y5 x1 y5 vss nmos_slvt nfin=36 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(36),1)} $ 36 fins: part of 32 steps
Nc5b y5 x2 y5 vss nmos_slvt nfin=36 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(36),1)} $ 36 fins: part of 32 steps
Nc5c y5 x3 y5 vss nmos_slvt nfin=48 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins: part of 32 steps, more here and less on x5 evens the bit 4 carries
Nc5d y5 x4 y5 vss nmos_slvt nfin=36 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(36),1)} $ 36 fins: part of 32 steps
Nc5e y5 x5 y5 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 fins: part of 32 steps
Ns4 y4 trim4 vss vss nmos_rvt nfin=48 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins: half the bit 4 load
Nc4a y4 x4 y4 vss nmos_slvt nfin=48 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins: half of 16 steps, away from the lower bits
Nc4b y4 x5 y4 vss nmos_slvt nfin=48 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins: half of 16 steps, away from the lower bits
Ns3 y3 trim3 vss vss nmos_rvt nfin=24 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 fins: half the bit 3 load
Nc3a y3 x1 y3 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 fins: half of 8 steps
Nc3b y3 x2 y3 vss nmos_slvt nfin=24 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 fins: half of 8 steps
Ns2 y2 trim2 vss vss nmos_rvt nfin=9 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(9),1)} $ 9 fins: half the load
Nc2 y2 x1 y2 vss nmos_slvt nfin=18 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(18),1)} $ 18 fins: 4 steps
Ns1 y1 trim1 vss vss nmos_rvt nfin=5 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(5),1)} $ 5 fins: half the load
Nc1 y1 x1 y1 vss nmos_slvt nfin=10 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(10),1)} $ 10 fins: 2 steps
Ns0 y0 trim0 vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: half the load
Nc0 y0 x1 y0 vss nmos_slvt nfin=6 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: one step, small gates count less per fin

* off-state bias
* an open switch would leave its y node floating, and the node then drifts for tens of
* nanoseconds, so every y is pulled to vdd, which turns its loads fully off. 40k settles y within
* a nanosecond at ss but costs about 17 uA for each closed switch.
rp_y5 y5 vdd {40k*rfac}
rp_y4 y4 vdd {40k*rfac}
rp_y3 y3 vdd {40k*rfac}
rp_y2 y2 vdd {40k*rfac}
rp_y1 y1 vdd {40k*rfac}
rp_y0 y0 vdd {40k*rfac}

cw_x1 x1 vss {0.15f*wire}
cw_x2 x2 vss {0.15f*wire}
cw_x3 x3 vss {0.15f*wire}
cw_x4 x4 vss {0.15f*wire}
cw_x5 x5 vss {0.15f*wire}
cw_y5 y5 vss {0.15f*wire}
cw_y4 y4 vss {0.15f*wire}
cw_y3 y3 vss {0.15f*wire}
cw_y2 y2 vss {0.15f*wire}
cw_y1 y1 vss {0.15f*wire}
cw_y0 y0 vss {0.15f*wire}
.ends trim
