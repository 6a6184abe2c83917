.subckt cp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib vctrl vdd vss

* reference input
Nib ib ib vss vss nmos_rvt nfin=10 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(10),1)} $ 10 fins long: 0.5 uA a fin, same density as the code units

* code mirror, 1 + code units of two fins
Nc4 pb ib vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: the fixed unit, so the acquisition codes at the bottom keep a 16 to 1 span
Nc3 x3 ib vss vss nmos_rvt nfin=16 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: eight units for icp3
Nc2 x2 ib vss vss nmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: four units for icp2
Nc1 x1 ib vss vss nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: two units for icp1
Nc0 x0 ib vss vss nmos_rvt nfin=2 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: one unit for icp0
Ns3 pb icp3 x3 vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: small drop at 8 uA
Ns2 pb icp2 x2 vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: small drop at 4 uA
Ns1 pb icp1 x1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: small drop at 2 uA
Ns0 pb icp0 x0 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: small drop at 1 uA

* source and sink references
* The down sink mirrors the reference through Npm and Nnref. Their offsets spread its share of the
* up current by 18 % at code 10 and up to 49 % at code 0 and ff, one sigma, so the fixed sink takes
* only a quarter and the trim the rest.
Npref pb pb vdd vdd pmos_rvt nfin=8 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins long: one thirteenth of the up source
Npm nb pb vdd vdd pmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins long: four times the reference diode, for matching with the up source
Nnref nb nb vss vss nmos_rvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins long: sets the down sink at 26/32 of the copy, for matching

* up source and down sink
Nup sp pb vdd vdd pmos_rvt nfin=104 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(104),1)} $ 104 fins long: 13 uA a unit, about 200 uA at code 15, in saturation down to 0.12 V
Ndn sn nb vss vss nmos_rvt nfin=26 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(26),1)} $ 26 fins long: a quarter of the up source, so it stays short of it at 3.5 sigma at code 0
Ntr sn tg vss vss nmos_rvt nfin=64 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(64),1)} $ 64 fins: the other three quarters, up to 0.9 of the up current at every code and corner

* trim mirror
* The amplifier sets the trim through a pmos and a diode, so its output stays near 0.4 V, where its input pair keeps gain at the top of the vctrl range.
Ntc tg oc vdd vdd pmos_lvt nfin=32 l=40n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins lvt long: weak inversion with the gate near 0.45 V, long for less leakage at 125 C
Ntg tg tg vss vss nmos_rvt nfin=8 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(8),1)} $ 8 fins: one eighth of the trim sink, a low impedance on tg
Ntoff tg cp_en_b vss vss nmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: overrides the control pmos

* steering pairs
Nsu1 vctrl up_b sp vdd pmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins slvt: 40 mV drop at the top of the range leaves the up source saturated at ss
Nsu2 dmy up sp vdd pmos_slvt nfin=32 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(32),1)} $ 32 fins slvt: same as the output side
* The down pair is lvt because its off side leaks from vctrl into sn. At 125 C slvt devices sank 4 nA at the
* bottom of the range and up to 60 nA below it, where the trim runs to its end and pulls sn to ground.
Nsd1 vctrl dn sn vss nmos_lvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins lvt: 200 uA at vctrl 0.5 V, a quarter of the slvt leakage at 125 C
Nsd2 dmy dn_b sn vss nmos_lvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins lvt: same as the output side
cdmy dmy vss {4p*cfac} $ 4 pF: sets the trim loop's crossover near 70 MHz at code 10 and tt, and holds the switching kicks small
rdmy dmy vctrl {100meg*rfac} $ 100 Mohm: above the trim loop's crossover the dummy node stands still, and 10 Mohm showed on vctrl as 0.1 uS

* dummy hold amplifier
* The amplifier holds the dummy node at vctrl through the trim sink, so the dummy branch doubles as
* the replica that matches up and down at the actual vctrl. Its offset is the dummy node's distance
* from vctrl and costs about 0.08 ps of static offset a millivolt, so the pair and its load are large.
Noa1 oa vctrl ot vss nmos_slvt nfin=48 l=80n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins slvt long: 6 mV offset at 1 sigma, works down to vctrl 0.19 V
Noa2 oc dmy ot vss nmos_slvt nfin=48 l=80n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins slvt long: same as Noa1
Nol1 oa oa vdd vdd pmos_rvt nfin=48 l=80n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins rvt long: matched like the input pair, balances near the 0.45 V the control pmos needs
Nol2 oc oa vdd vdd pmos_rvt nfin=48 l=80n delvtrand={mismatch*agauss(0,0.030/sqrt(48),1)} $ 48 fins rvt long: same as its diode
rtail ot oy {40k*rfac} $ 40 kohm: about 5 uA, well above the leakage of the large pair at 125 C
ctail ot vss {3p*cfac} $ 3 pF: holds the tail still above 10 MHz, so the gate of Noa1 on vctrl no longer follows the dummy side's lag
Nots oy cp_en vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: freezes the trim while disabled
* The amplifier output and the dummy node each integrate, so rzero puts a zero under the trim loop's
* crossover. Without it the loop crossed at 105 MHz at tt with 29 degrees of margin and 4 at code 0 and ff.
ctrim oz vdd {2p*cfac} $ 2 pF: the trim follows vctrl at ss within the loop settling
rzero oc oz {8k*rfac} $ 8 kohm: over 40 degrees of margin at code 0 and over 80 at code 10

* enable
Nenp cp_en_b cp_en vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control
Nenn cp_en_b cp_en vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control
Npoff pb cp_en vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: overrides the code mirror
Nnoff nb cp_en_b vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: empties the sink reference

* wire loads
cw_pb pb vss {0.15f*wire}
cw_nb nb vss {0.15f*wire}
cw_x3 x3 vss {0.15f*wire}
cw_x2 x2 vss {0.15f*wire}
cw_x1 x1 vss {0.15f*wire}
cw_x0 x0 vss {0.15f*wire}
cw_sp sp vss {0.15f*wire}
cw_sn sn vss {0.15f*wire}
cw_oc oc vss {0.15f*wire}
cw_oz oz vss {0.15f*wire}
cw_tg tg vss {0.15f*wire}
cw_dmy dmy vss {0.15f*wire}
cw_oa oa vss {0.15f*wire}
cw_ot ot vss {0.15f*wire}
cw_oy oy vss {0.15f*wire}
cw_cp_en_b cp_en_b vss {0.15f*wire}
.ends cp
