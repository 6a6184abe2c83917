.subckt trim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd vss

* delay chain
* the code cells load x2 to x5 alike. on two nodes the loads of the highest codes slowed them so
* much that they no longer settled between edges at 4 GHz, and the step fell by 9 %.
Ni1p x1 tap vdd vdd pmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: light load on tap, which the ring's tap buffer drives
Ni1n x1 tap vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: light load on tap
Ni2p x2 x1 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: with Ni2n sets the step against the loads on x2
Ni2n x2 x1 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: with Ni2p sets the step against the loads on x2
Ni3p x3 x2 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: with Ni3n sets the step against the loads on x3
Ni3n x3 x2 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: with Ni3p sets the step against the loads on x3
Ni4p x4 x3 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: with Ni4n sets the step against the loads on x4
Ni4n x4 x3 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: with Ni4p sets the step against the loads on x4
Ni5p x5 x4 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: with Ni5n sets the step against the loads on x5
Ni5n x5 x4 vss vss nmos_slvt nfin=7 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(7),1)} $ 7 fins: with Ni5p sets the step against the loads on x5
Ni6p dclk x5 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: sharp rising dclk into the divider clock input
Ni6n dclk x5 vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: sharp falling dclk for the falling-edge stages

* code cells
* mos gates are used as loads because their charge falls at ss and rises at ff, which cancels most
* of the drive spread. each cell's inverter has as many nmos fins as each of its load devices,
* because the share of a load lost through its driver grows steeply as the driver shrinks, and the
* weights follow the fin counts only if every cell loses the same share.
Nb0n y0 trim0 vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: as many as each load of the cell
Nb0p y0 trim0 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds y0 at vdd while the cell is off
Nb02 y0 x2 y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: a quarter of one step
Nb03 y0 x3 y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: a quarter of one step
Nb04 y0 x4 y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: a quarter of one step
Nb05 y0 x5 y0 vss nmos_slvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: a quarter of one step
Nb1n y1 trim1 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: as many as each load of the cell
Nb1p y1 trim1 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds y1 at vdd while the cell is off
Nb12 y1 x2 y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: a quarter of 2 steps
Nb13 y1 x3 y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: a quarter of 2 steps
Nb14 y1 x4 y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: a quarter of 2 steps
Nb15 y1 x5 y1 vss nmos_slvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: a quarter of 2 steps
Nb2n y2 trim2 vss vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: as many as each load of the cell
Nb2p y2 trim2 vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: holds y2 at vdd while the cell is off
Nb22 y2 x2 y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: a quarter of 4 steps
Nb23 y2 x3 y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: a quarter of 4 steps
Nb24 y2 x4 y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: a quarter of 4 steps
Nb25 y2 x5 y2 vss nmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: a quarter of 4 steps
Nb3n y3 trim3 vss vss nmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: as many as each load of the cell
Nb3p y3 trim3 vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: holds y3 at vdd while the cell is off
Nb32 y3 x2 y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: a quarter of 8 steps
Nb33 y3 x3 y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: a quarter of 8 steps
Nb34 y3 x4 y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: a quarter of 8 steps
Nb35 y3 x5 y3 vss nmos_slvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: a quarter of 8 steps
Nb4n y4 trim4 vss vss nmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: as many as each load of the cell
Nb4p y4 trim4 vdd vdd pmos_slvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: holds y4 at vdd while the cell is off
Nb42 y4 x2 y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: a quarter of 16 steps
Nb43 y4 x3 y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: a quarter of 16 steps
Nb44 y4 x4 y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: a quarter of 16 steps
Nb45 y4 x5 y4 vss nmos_slvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: a quarter of 16 steps

* unary decode
* t1 is high from code 32 and t3 from code 96. the unary cells take their own inverters, as the binary
* cells do, because a gate with parallel pull-downs would change a cell's weight with the code.
Nd5p t5b trim5 vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: drives two gates
Nd5n t5b trim5 vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: drives two gates
Nd1a t1 yu2 vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand into the 48 fins of the u1 inverter
Nd1b t1 t5b vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand into the 48 fins of the u1 inverter
Nd1c t1 yu2 d1 vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand into the 48 fins of the u1 inverter
Nd1d d1 t5b vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand into the 48 fins of the u1 inverter
Nd3a d3 yu2 vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nor into the 48 fins of the u3 inverter
Nd3b t3 t5b d3 vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nor into the 48 fins of the u3 inverter
Nd3c t3 yu2 vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nor into the 48 fins of the u3 inverter
Nd3d t3 t5b vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nor into the 48 fins of the u3 inverter

* unary cells
* each is one fin on x5 short of 32 steps, so the carry into a unary cell is about 0.7 of a step and
* stays positive by construction.
Nu1n yu1 t1 vss vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: as many as each load of the cell
Nu1p yu1 t1 vdd vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: holds yu1 at vdd while the cell is off
Nu12 yu1 x2 yu1 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu13 yu1 x3 yu1 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu14 yu1 x4 yu1 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu15 yu1 x5 yu1 vss nmos_slvt nfin=31 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(31),1)} $ 31 fins: a quarter of 32 steps less one fin
Nu2n yu2 trim6 vss vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: as many as each load of the cell
Nu2p yu2 trim6 vdd vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: holds yu2 at vdd while the cell is off
Nu22 yu2 x2 yu2 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu23 yu2 x3 yu2 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu24 yu2 x4 yu2 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu25 yu2 x5 yu2 vss nmos_slvt nfin=31 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(31),1)} $ 31 fins: a quarter of 32 steps less one fin
Nu3n yu3 t3 vss vss nmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: as many as each load of the cell
Nu3p yu3 t3 vdd vdd pmos_slvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: holds yu3 at vdd while the cell is off
Nu32 yu3 x2 yu3 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu33 yu3 x3 yu3 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu34 yu3 x4 yu3 vss nmos_slvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins: a quarter of 32 steps
Nu35 yu3 x5 yu3 vss nmos_slvt nfin=31 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(31),1)} $ 31 fins: a quarter of 32 steps less one fin

cw_x1 x1 vss {0.15f*wire}
cw_x2 x2 vss {0.15f*wire}
cw_x3 x3 vss {0.15f*wire}
cw_x4 x4 vss {0.15f*wire}
cw_x5 x5 vss {0.15f*wire}
cw_y0 y0 vss {0.15f*wire}
cw_y1 y1 vss {0.15f*wire}
cw_y2 y2 vss {0.15f*wire}
cw_y3 y3 vss {0.15f*wire}
cw_y4 y4 vss {0.15f*wire}
cw_t5b t5b vss {0.15f*wire}
cw_t1 t1 vss {0.15f*wire}
cw_d1 d1 vss {0.15f*wire}
cw_d3 d3 vss {0.15f*wire}
cw_t3 t3 vss {0.15f*wire}
cw_yu1 yu1 vss {0.15f*wire}
cw_yu2 yu2 vss {0.15f*wire}
cw_yu3 yu3 vss {0.15f*wire}
.ends trim
