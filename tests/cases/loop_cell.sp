.subckt cell in out vdd vss
* a comment with nodes x y z
r1 in mid 1k
Rtwo mid bot 2k
c1 bot vss 1f
Nn out inner vss vss nmos_rvt nfin=2 l=20n
+ delvtrand=0
Np out in vdd vdd pmos_rvt nfin=2 l=20n
cw_inner inner 0 0.15f
.ends cell
