.subckt lpf vctrl vhold hold acq vdd vss

* loop filter
* Only the loop without realignment needs the zero, so R_acq carries it and R stays small for its noise.
* vwin's inputs add about 50 fF beside C1 below 16 MHz, so ctwo is kept at 10 fF to hold C1 near eight times
* the whole node, which the acquisition loop needs for 45 degrees.
rser vctrl mid {2k*rfac}
racq mid bot {50k*rfac}
cone bot vss {0.5p*cfac}
ctwo vctrl vss {10f*cfac}

* acquisition resistor bypass
Nacqp acq_b acq vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control
Nacqn acq_b acq vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control
Nbyn mid acq_b bot vss nmos_slvt nfin=96 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(96),1)} $ 96 fins slvt: under 100 ohm in parallel with the pmos at every corner
Nbyp mid acq bot vdd pmos_slvt nfin=96 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(96),1)} $ 96 fins slvt: covers the top of the vctrl range

* hold switch
* rvt devices keep the leakage into vctrl low while hold is low, because the pump must cancel it and it shows as phase offset.
Nholdp hold_b hold vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control
Nholdn hold_b hold vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control
Nhn vctrl hold vhold vss nmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: small next to the ladder impedance
Nhp vctrl hold_b vhold vdd pmos_rvt nfin=16 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(16),1)} $ 16 fins: small next to the ladder impedance

* wire loads
cw_mid mid vss {0.15f*wire}
cw_bot bot vss {0.15f*wire}
cw_acq_b acq_b vss {0.15f*wire}
cw_hold_b hold_b vss {0.15f*wire}
.ends lpf
