.subckt raswitch ref_ra ra pulse pulse_b vdd vss

* transmission gate
Nsn ref_ra pulse ra vss nmos_sram nfin=14 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(14),1)} $ 14 fins sram: holds ra low against the fixed stage at ss, high threshold pulls up weakly
Nsp ref_ra pulse_b ra vdd pmos_rvt nfin=1 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 long fin: adds little pull-up, so late edges move by a small part of the error
.ends raswitch
