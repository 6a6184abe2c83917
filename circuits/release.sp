.subckt release div_rst ref_pfd rst vdd vss

* clocks and clear
Nkp1 ckb ref_pfd vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: the only gate on ref_pfd, which the replica path times
Nkn1 ckb ref_pfd vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: the only gate on ref_pfd, which the replica path times
Nkp2 ck ckb vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives eight fins of clock gates
Nkn2 ck ckb vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives eight fins of clock gates
Ncp1 clear_b div_rst vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control into three nands
Ncn1 clear_b div_rst vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static control into three nands

* sampler, falling ref_pfd
* its data input is high, so the master is a pull-up that is open while ref_pfd is high and the
* sampler output rises at the first falling ref_pfd edge with div_rst low.
Nsm1 s_master ckb vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master input, the whole high phase to settle
Nsm2 s_master_b s_master vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand of the master and the clear
Nsm3 s_master_b clear_b vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand of the master and the clear
Nsm4 s_master_b s_master s_master_n vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand of the master and the clear
Nsm5 s_master_n clear_b vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nand of the master and the clear
Nsk1 s_keep_p s_master_b vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is low
Nsk2 s_master ck s_keep_p vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is low
Nsk3 s_master ckb s_keep_n vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is low
Nsk4 s_keep_n s_master_b vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is low
Nss1 s_master_b ckb s_slave vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave pass gate, open while ref_pfd is low
Nss2 s_master_b ck s_slave vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave pass gate, open while ref_pfd is low
Nss3 armed_p s_slave vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up of the nor with div_rst
Nss4 armed div_rst armed_p vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up of the nor with div_rst
Nss5 armed s_slave vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nor pull-down
Nss6 armed div_rst vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: asynchronous clear
Nsh1 s_hold_p armed vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is high
Nsh2 s_slave ckb s_hold_p vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is high
Nsh3 s_slave ck s_hold_n vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is high
Nsh4 s_hold_n armed vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is high

* transfer, rising ref_pfd
* armed only changes at a falling edge, half a period away from the edge that this flop takes.
Ntm1 armed ckb t_master vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master pass gate, open while ref_pfd is low
Ntm2 armed ck t_master vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master pass gate, open while ref_pfd is low
Ntm3 t_master_b t_master vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand of the master and the clear, drives the slave
Ntm4 t_master_b clear_b vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: nand of the master and the clear, drives the slave
Ntm5 t_master_b t_master t_master_n vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-down drives the slave on the timed edge
Ntm6 t_master_n clear_b vss vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-down drives the slave on the timed edge
Ntk1 t_keep_p t_master_b vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is high
Ntk2 t_master ckb t_keep_p vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is high
Ntk3 t_master ck t_keep_n vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is high
Ntk4 t_keep_n t_master_b vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: master keeper, on while ref_pfd is high
Nts1 t_master_b ck t_slave vss nmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: slave pass gate on the timed edge
Nts2 t_master_b ckb t_slave vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: slave pass gate on the timed edge
Nts3 run_p t_slave vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up of the nor with div_rst
Nts4 run div_rst run_p vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up of the nor with div_rst
Nts5 run t_slave vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: nor pull-down
Nts6 run div_rst vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: asynchronous clear
Nth1 t_hold_p run vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is low
Nth2 t_slave ck t_hold_p vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is low
Nth3 t_slave ckb t_hold_n vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is low
Nth4 t_hold_n run vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: slave keeper, on while ref_pfd is low

* delay and output
* Most of the release delay is the two gate loads, an nmos on a falling node and a pmos on a
* rising one. Each starts its edge in inversion, and that load spreads less over the corners
* than a plain gate delay does (about 1.5 from ff to ss against 1.6 to 1.9).
* rst is a nand of the delayed run and clear_b, so a rising div_rst sets it through two gates
* without waiting for a clock.
Nrd1 run_d run vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: weak driver for the gate load behind it
Nrd2 run_d run vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: weak driver for the gate load behind it
Nrd3 run_dd run_d vdd vdd pmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: weak driver for the gate load behind it
Nrd4 run_dd run_d vss vss nmos_slvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: weak driver for the gate load behind it
Nrl1 vss run_d vss vss nmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 fins: gate load on the falling edge of run_d
Nrl2 vdd run_dd vdd vdd pmos_slvt nfin=24 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(24),1)} $ 24 fins: gate load on the rising edge of run_dd
Nro1 rst run_dd vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sets rst, 13 reset gate fins in the divider and the pfd
Nro2 rst clear_b vdd vdd pmos_slvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: sets rst, 13 reset gate fins in the divider and the pfd
Nro3 rst run_dd rst_n vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: series pull-down, clean falling rst into the reset gates
Nro4 rst_n clear_b vss vss nmos_slvt nfin=3 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(3),1)} $ 3 fins: series pull-down, clean falling rst into the reset gates

cw_ckb ckb vss {0.15f*wire}
cw_ck ck vss {0.15f*wire}
cw_clear_b clear_b vss {0.15f*wire}
cw_s_master s_master vss {0.15f*wire}
cw_s_master_b s_master_b vss {0.15f*wire}
cw_s_master_n s_master_n vss {0.15f*wire}
cw_s_keep_p s_keep_p vss {0.15f*wire}
cw_s_keep_n s_keep_n vss {0.15f*wire}
cw_s_slave s_slave vss {0.15f*wire}
cw_armed_p armed_p vss {0.15f*wire}
cw_armed armed vss {0.15f*wire}
cw_s_hold_p s_hold_p vss {0.15f*wire}
cw_s_hold_n s_hold_n vss {0.15f*wire}
cw_t_master t_master vss {0.15f*wire}
cw_t_master_b t_master_b vss {0.15f*wire}
cw_t_master_n t_master_n vss {0.15f*wire}
cw_t_keep_p t_keep_p vss {0.15f*wire}
cw_t_keep_n t_keep_n vss {0.15f*wire}
cw_t_slave t_slave vss {0.15f*wire}
cw_run_p run_p vss {0.15f*wire}
cw_run run vss {0.15f*wire}
cw_t_hold_p t_hold_p vss {0.15f*wire}
cw_t_hold_n t_hold_n vss {0.15f*wire}
cw_run_d run_d vss {0.15f*wire}
cw_run_dd run_dd vss {0.15f*wire}
cw_rst_n rst_n vss {0.15f*wire}
.ends release
