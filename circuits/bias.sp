.subckt bias refck en vsel1 vsel0 ib_vco ib_cp vhold vdd vss

* hold ladder, taps at 16, 19, 28 and 40 of 56
rl1 t00 vss {5k*rfac}
rl2 t01 t00 {937.5*rfac}
rl3 t10 t01 {2.8125k*rfac}
rl4 t11 t10 {3.75k*rfac}
rl5 vdd t11 {5k*rfac}

* reference ladder
* The current references take their tap from a ladder of their own, so that closing hold onto
* vctrl, which drags the hold ladder's taps, leaves ib_vco and ib_cp alone.
rr1 tref vss {8.75k*rfac}
rr2 vdd tref {8.75k*rfac}
cref tref vss {1p*cfac}

* select inverters
Nsel0p vsel0_b vsel0 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static select
Nsel0n vsel0_b vsel0 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static select
Nsel1p vsel1_b vsel1 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static select
Nsel1n vsel1_b vsel1 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static select

* first mux level by vsel0
Nm00n t00 vsel0_b m0 vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: keeps the mux resistance small next to the ladder
Nm00p t00 vsel0 m0 vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: matches the nmos half
Nm01n t01 vsel0 m0 vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: keeps the mux resistance small next to the ladder
Nm01p t01 vsel0_b m0 vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: matches the nmos half
Nm10n t10 vsel0_b m1 vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: keeps the mux resistance small next to the ladder
Nm10p t10 vsel0 m1 vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: matches the nmos half
Nm11n t11 vsel0 m1 vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: keeps the mux resistance small next to the ladder
Nm11p t11 vsel0_b m1 vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: matches the nmos half

* second mux level by vsel1
Nh0n m0 vsel1_b vhold vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: keeps the mux resistance small next to the ladder
Nh0p m0 vsel1 vhold vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: matches the nmos half
Nh1n m1 vsel1 vhold vss nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: keeps the mux resistance small next to the ladder
Nh1p m1 vsel1_b vhold vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: matches the nmos half

* switched capacitor
* The pmos charge switch and the nmos dump switch share refck. Their thresholds sit apart, so they never conduct together and no inverter is needed.
Nscp scap refck sca vdd pmos_slvt nfin=6 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(6),1)} $ 6 fins slvt: settles the sample within half a period at 0.35 V
Nscn scap refck vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: full gate drive empties the sample
csamp scap vss {57.8f*cfac}
cfilt sca vss {0.25p*cfac}

* cp reference amplifier
rcpt vdd cpt {100k*rfac}
Ncpi1 cpd sca cpt vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: headroom at 0.35 V and low offset
Ncpi2 gcp tref cpt vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: headroom at 0.35 V and low offset
Ncpm1 cpd cpd vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins long: mirror load
Ncpm2 gcp cpd vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins long: mirror load
ccpc gcp vdd {1p*cfac}

* cp current
Ncpp sca gcp vdd vdd pmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins long: 5 uA, same as the output
rcpf gcp gcpf {100k*rfac}
ccpf gcpf vdd {0.2p*cfac}
Ncpo ib_cp gcpf vdd vdd pmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins long: copy of the reference device
Ncpen gcpf en vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: overrides the filter resistor

* vco reference amplifier
rvcr vcx vss {8.75k*rfac}
rvct vdd vct {100k*rfac}
Nvci1 vcd vcx vct vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: headroom at 0.35 V and low offset
Nvci2 gvc tref vct vdd pmos_slvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins slvt: headroom at 0.35 V and low offset
Nvcm1 vcd vcd vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins long: mirror load
Nvcm2 gvc vcd vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins long: mirror load
cvcc gvc vdd {0.5p*cfac}

* vco current
* Both pmos devices are degenerated by 2.5 kohm (0.1 V), which cuts the ring's sensitivity to gvcf
* and the copy's own noise. gvcf sits on 4 pF behind 5 kohm, so coupling and resistor noise above
* 8 MHz are filtered where realignment no longer suppresses them. en switches the copy's source and
* leaves gvcf alone, because the amplifier would need hundreds of ns to slew 4 pF back.
Nvcsr vcsw vss vdd vdd pmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: always on, matches the enable switch
rvcs vcsw vcs {2.5k*rfac}
Nvcp vcx gvc vcs vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins long: 40 uA, same as the output
rvcf gvc gvcf {5k*rfac}
cvcf gvcf vdd {4p*cfac}
Nvcen vosw en_b vdd vdd pmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: enable switch, small next to 2.5 kohm
rvos vosw vos {2.5k*rfac}
Nvco ib_vco gvcf vos vdd pmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins long: copy of the reference device
Nenp en_b en vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static enable
Nenn en_b en vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static enable

* wire loads
cw_t00 t00 vss {0.15f*wire}
cw_t01 t01 vss {0.15f*wire}
cw_t10 t10 vss {0.15f*wire}
cw_t11 t11 vss {0.15f*wire}
cw_tref tref vss {0.15f*wire}
cw_vsel0_b vsel0_b vss {0.15f*wire}
cw_vsel1_b vsel1_b vss {0.15f*wire}
cw_m0 m0 vss {0.15f*wire}
cw_m1 m1 vss {0.15f*wire}
cw_scap scap vss {0.15f*wire}
cw_sca sca vss {0.15f*wire}
cw_cpt cpt vss {0.15f*wire}
cw_cpd cpd vss {0.15f*wire}
cw_gcp gcp vss {0.15f*wire}
cw_gcpf gcpf vss {0.15f*wire}
cw_vcx vcx vss {0.15f*wire}
cw_vct vct vss {0.15f*wire}
cw_vcd vcd vss {0.15f*wire}
cw_gvc gvc vss {0.15f*wire}
cw_gvcf gvcf vss {0.15f*wire}
cw_vcs vcs vss {0.15f*wire}
cw_vos vos vss {0.15f*wire}
cw_vcsw vcsw vss {0.15f*wire}
cw_vosw vosw vss {0.15f*wire}
cw_en_b en_b vss {0.15f*wire}
.ends bias
