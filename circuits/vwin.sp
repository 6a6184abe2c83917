.subckt vwin vctrl refck vlow vhigh vdd vss

* ladder taps at 14 and 43 of 56
* The high tap sits three 56ths above the control range, one more than the low tap below it,
* because the highest lock point lies close under 40/56 and the comparator's 3 sigma offset is
* near 29 mV.
rlad1 tlow vss {70k*rfac}
rlad2 thigh tlow {145k*rfac}
rlad3 vdd thigh {65k*rfac}

* input filters
* The comparators kick their input gates on every decision. Every gate takes the kick on its own
* 25 fF behind 400 kohm, the same on both sides of a comparator so that the kick does not turn
* into offset, and vctrl sees only the part that leaks back through 400 kohm.
rinlow vctrl vinlow {400k*rfac}
cinlow vinlow vss {25f*cfac}
rinhigh vctrl vinhigh {400k*rfac}
cinhigh vinhigh vss {25f*cfac}
rlowf tlow tlowf {400k*rfac}
clowf tlowf vss {25f*cfac}
rhighf thigh thighf {400k*rfac}
chighf thighf vss {25f*cfac}

* clock
Nckp1 ck_b refck vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin rvt: light load on ref_pg, low leakage
Nckn1 ck_b refck vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin rvt: light load on ref_pg, low leakage
Nckp2 ck ck_b vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins rvt: drives the clock devices, low leakage
Nckn2 ck ck_b vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins rvt: drives the clock devices, low leakage
Nckp3 ckh ck vdd vdd pmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins rvt: drives the clock devices, low leakage
Nckn3 ckh ck vss vss nmos_rvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins rvt: drives the clock devices, low leakage

* low comparator, pmos input
* It evaluates while ck is low, that is from the falling reference edge, and rests with every
* node pulled to vss while ck is high.
Nlt ls ck vdd vdd pmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins rvt: tail, low leakage while resting
Nli1 lx1 vinlow ls vdd pmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(64),1)} $ 64 fins: 3 sigma offset under 25 mV with the latch included
Nli2 lx2 tlowf ls vdd pmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(64),1)} $ 64 fins: 3 sigma offset under 25 mV with the latch included
Nlc1 la lb lx1 vdd pmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch pmos, its offset small next to the input pair's
Nlc2 lb la lx2 vdd pmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch pmos, its offset small next to the input pair's
Nln1 la lb vss vss nmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch nmos, its offset small next to the input pair's
Nln2 lb la vss vss nmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch nmos, its offset small next to the input pair's
Nlr1 la ck vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding
Nlr2 lb ck vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding
Nlr3 lx1 ck vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding
Nlr4 lx2 ck vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding

* low result latch, a nor pair that holds while both decisions rest low
Nlsp1 lsp1 lb vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nor pull-up
Nlsp2 lq lqb lsp1 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nor pull-up
Nlsn1 lq lb vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nor pull-down
Nlsn2 lq lqb vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nor pull-down
Nlrp1 lrp1 la vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nor pull-up
Nlrp2 lqb lq lrp1 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nor pull-up
Nlrn1 lqb la vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nor pull-down
Nlrn2 lqb lq vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nor pull-down
Nlop vlow lqb vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives the logic input and its wire
Nlon vlow lqb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives the logic input and its wire

* high comparator, nmos input
* It evaluates while ckh is high, from the falling reference edge, and rests with every node
* pulled to vdd while ckh is low.
Nht hs ckh vss vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins rvt: tail, low leakage while resting
Nhi1 hx1 vinhigh hs vss nmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(64),1)} $ 64 fins: 3 sigma offset under 25 mV with the latch included
Nhi2 hx2 thighf hs vss nmos_slvt nfin=64 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(64),1)} $ 64 fins: 3 sigma offset under 25 mV with the latch included
Nhc1 ha hb hx1 vss nmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch nmos, its offset small next to the input pair's
Nhc2 hb ha hx2 vss nmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch nmos, its offset small next to the input pair's
Nhp1 ha hb vdd vdd pmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch pmos, its offset small next to the input pair's
Nhp2 hb ha vdd vdd pmos_slvt nfin=12 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(12),1)} $ 12 fins: latch pmos, its offset small next to the input pair's
Nhr1 ha ckh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding
Nhr2 hb ckh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding
Nhr3 hx1 ckh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding
Nhr4 hx2 ckh vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins rvt: rest, low leakage while deciding

* high result latch, a nand pair that holds while both decisions rest high
Nhsp1 hq ha vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand pull-up
Nhsp2 hq hqb vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand pull-up
Nhsn1 hsn1 ha vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nand pull-down
Nhsn2 hq hqb hsn1 vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nand pull-down
Nhrp1 hqb hb vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand pull-up
Nhrp2 hqb hq vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand pull-up
Nhrn1 hrn1 hb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nand pull-down
Nhrn2 hqb hq hrn1 vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stacked nand pull-down
Nhop vhigh hqb vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives the logic input and its wire
Nhon vhigh hqb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives the logic input and its wire

* wire loads
cw_tlow tlow vss {0.15f*wire}
cw_thigh thigh vss {0.15f*wire}
cw_tlowf tlowf vss {0.15f*wire}
cw_thighf thighf vss {0.15f*wire}
cw_vinlow vinlow vss {0.15f*wire}
cw_vinhigh vinhigh vss {0.15f*wire}
cw_ck_b ck_b vss {0.15f*wire}
cw_ck ck vss {0.15f*wire}
cw_ckh ckh vss {0.15f*wire}
cw_ls ls vss {0.15f*wire}
cw_lx1 lx1 vss {0.15f*wire}
cw_lx2 lx2 vss {0.15f*wire}
cw_la la vss {0.15f*wire}
cw_lb lb vss {0.15f*wire}
cw_lsp1 lsp1 vss {0.15f*wire}
cw_lrp1 lrp1 vss {0.15f*wire}
cw_lq lq vss {0.15f*wire}
cw_lqb lqb vss {0.15f*wire}
cw_hs hs vss {0.15f*wire}
cw_hx1 hx1 vss {0.15f*wire}
cw_hx2 hx2 vss {0.15f*wire}
cw_ha ha vss {0.15f*wire}
cw_hb hb vss {0.15f*wire}
cw_hsn1 hsn1 vss {0.15f*wire}
cw_hrn1 hrn1 vss {0.15f*wire}
cw_hq hq vss {0.15f*wire}
cw_hqb hqb vss {0.15f*wire}
.ends vwin
