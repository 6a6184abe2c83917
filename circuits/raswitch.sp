.subckt raswitch ref_ra ra pulse pulse_b vdd vss

* transmission gate
* each side is a little weaker than the fixed stage that drives ra, so ra settles between the
* two drivers while both are on and the ring edge moves by part of the error either way.
Nsn ref_ra pulse ra vss nmos_lvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins lvt: pulls an early edge down against the stage pmos, tracks it over the corners better than slvt
Nsp ref_ra pulse_b ra vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: pulls a late edge up against the stage nmos while ref_ra sags under the load
.ends raswitch
