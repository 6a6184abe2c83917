.subckt outbuf tap clkout vdd vss

* tapered inverters
Nop1 s1 tap vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: light load on tap
Non1 s1 tap vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: light load on tap
Nop2 s2 s1 vdd vdd pmos_rvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins: taper of about three
Non2 s2 s1 vss vss nmos_rvt nfin=5 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(5),1)} $ 5 fins: taper of about three
Nop3 s3 s2 vdd vdd pmos_rvt nfin=20 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(20),1)} $ 20 fins: sharp edge into the last stage
Non3 s3 s2 vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: sharp edge into the last stage
Nop4 clkout s3 vdd vdd pmos_rvt nfin=64 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(64),1)} $ 64 fins: 20 fF root under 20 ps at ss
Non4 clkout s3 vss vss nmos_rvt nfin=52 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(52),1)} $ 52 fins: 20 fF root under 20 ps at ss

cw_s1 s1 vss {0.15f*wire}
cw_s2 s2 vss {0.15f*wire}
cw_s3 s3 vss {0.15f*wire}
.ends outbuf
