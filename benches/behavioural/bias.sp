.subckt bias refck en vsel1 vsel0 ib_vco ib_cp vhold vdd vss
.param ivco=10u icp=5u rhold=5k vw=0.04
.func sg(u) {0.5+0.5*tanh(u)}
crefck refck vss 0.3f
benable enable vss V = sg((V(en,vss) - V(vdd,vss)/2)/vw)

* currents
* ib_cp follows cfac and ib_vco follows 1/rfac, as the switched capacitor and the resistor make them.
bvco vdd ib_vco I = ivco/rfac*V(enable)*sg((V(vdd,ib_vco) - 0.05)/0.02)
bcp vdd ib_cp I = icp*cfac*V(enable)*sg((V(vdd,ib_cp) - 0.05)/0.02)

* hold levels of 16, 19, 28 and 40 fifty-sixths of vdd
bselect select vss V = 2*sg((V(vsel1,vss) - V(vdd,vss)/2)/vw) + sg((V(vsel0,vss) - V(vdd,vss)/2)/vw)
blevel level vss V = V(vdd,vss)*(V(select) < 0.5 ? 16/56 : V(select) < 1.5 ? 19/56 : V(select) < 2.5 ? 28/56 : 40/56)
rlevel level vhold {rhold}
.ends bias
