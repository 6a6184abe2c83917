.subckt divider dclk n4 n3 n2 n1 n0 div_rst div vdd vss

* first cell toggle, rising dclk
* the chain is three 2/3 cells, each swallowing one of its input cycles per output cycle when its
* code bit is set, so N = 8 + 4 n2 + 2 n1 + n0. for N = 16 the last cell counts by four instead.
* in every stack of a code bit and a counter signal the code bit sits next to the output node.
* in the other order a low code bit leaves the middle node charged, and the rising counter signal
* shares it onto the floating stage output. on t1x1 that drooped t1x2 and lifted o1 at ss.
Nt0a t0u1 o0 vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up still settles in a low phase at 6 GHz (ss)
Nt0b t0u2 div_rst t0u1 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up still settles in a low phase at 6 GHz (ss)
Nt0c t0u3 m0 t0u2 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up still settles in a low phase at 6 GHz (ss)
Nt0d t0u3 n0 t0u2 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: series pull-up still settles in a low phase at 6 GHz (ss)
Nt0i t0x1 dclk t0u3 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: clock device next to the node, no charge sharing
Nt0e t0x1 o0 vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: pull-down of the full-rate toggle
Nt0f t0x1 div_rst vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: pull-down of the full-rate toggle
Nt0g t0x1 n0 t0d1 vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: pull-down of the full-rate toggle
Nt0h t0d1 m0 vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: pull-down of the full-rate toggle
Nt0j t0x2 dclk vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light precharge load, t0x2 has a whole dclk low phase
Nt0k t0x2 t0x1 t0d9 vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: precharge and evaluate at the dclk rate
Nt0l t0d9 dclk vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: precharge and evaluate at the dclk rate
Nt0m o0 t0x2 vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives the second cell clock and its own loop
Nt0n o0 dclk t0d8 vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives the second cell clock and its own loop
Nt0o t0d8 t0x2 vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: drives the second cell clock and its own loop

* first cell end of cycle, falling dclk
* this flop samples on the falling edge, so its output stage holds the enable through the dclk high
* phase and the output gate needs no latch of its own.
Nx0d x0x1 m1 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: samples a signal that is quiet at the falling edge
Nx0e x0x1 o0 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: samples a signal that is quiet at the falling edge
Nx0a x0x1 dclk x0d1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: clock device next to the node, no charge sharing
Nx0b x0d1 m1 x0d2 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: samples a signal that is quiet at the falling edge
Nx0c x0d2 o0 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: samples a signal that is quiet at the falling edge
Nx0j x0x2 dclk vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nx0k x0x2 dclk x0u9 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nx0l x0u9 x0x1 vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nx0m xb x0x2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light load, the gate and the latch
Nx0n xb dclk x0u8 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light load, the gate and the latch
Nx0o x0u8 x0x2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light load, the gate and the latch

* first cell swallow enable, transparent while dclk is high
* reset holds m0 high, the state that follows a div pulse, so an odd ratio swallows its extra dclk
* cycle at the first rising edge after the release instead of after the first div edge.
Nl0a m0 xb vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static load on the first toggle only
Nl0r m0 go vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds m0 high until go rises
Nl0b m0 dclk l0d1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static load on the first toggle only
Nl0c l0d1 xb l0d2 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static load on the first toggle only
Nl0s l0d2 go vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: m0 has a whole dclk high phase to fall

* release of m0
* go rises only while dclk is low, so a release inside a dclk high phase cannot clear m0 before
* the first counted rising edge.
Ngoa gou1 div_rst vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: go has most of a dclk low phase to rise
Ngob go dclk gou1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: with Nt0j at 1 fin dclk keeps the 7 pmos fins of the refbuf replica
Ngoc go div_rst vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds go low in reset

* second cell toggle, rising o0
Nt1a t1u1 o1 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1b t1u2 m1 t1u1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1c t1u2 n1 t1u1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1d t1x1 o0 t1u2 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1e t1x1 o1 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1f t1x1 n1 t1d1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1g t1d1 m1 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1j t1x2 o0 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1k t1x2 t1x1 t1d9 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1l t1d9 o0 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nt1m o1 t1x2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: drives its own loop and the clock inverter
Nt1n o1 o0 t1d8 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: drives its own loop and the clock inverter
Nt1o t1d8 t1x2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: drives its own loop and the clock inverter
Nt1r o1 div_rst vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds o1 low in reset while its clock is low
Nt1s o1b o1 vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: static clock for the last cell, its dynamic source droops
Nt1t o1b o1 vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: static clock for the last cell, its dynamic source droops

* second cell end of cycle
* n4 stands in for the complement of n3, which holds for every valid code (N = 8 to 16).
Nm1a m1u1 m2b vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1b m1u2 o2 m1u1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1c m1u2 n4 m1u1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1d m1u3 o1b m1u2 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1i m1x1 o0 m1u3 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1e m1x1 m2b vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1f m1x1 n4 m1d1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1g m1d1 o2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1h m1x1 o1b vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1j m1x2 o0 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1k m1x2 m1x1 m1d9 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1l m1d9 o0 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1m m1 m1x2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1n m1 o0 m1d8 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1o m1d8 m1x2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: half rate, minimum size
Nm1r m1 rstb vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds m1 high in reset while its clock is low

* last cell toggle, falling o1b
* the last cell is clocked from a static inverter, because a dynamic output used as a clock droops
* while it floats and made this cell toggle a second time.
Nt2g t2u1 o2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2h t2u1 n3 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2i t2x1 m2 t2u1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2p t2u2 n2 t2u1 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2q t2x1 n4 t2u2 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2a t2x1 o1b t2d1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: clock device next to the node, no charge sharing
Nt2b t2d1 o2 t2d2 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2c t2d2 n3 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2d t2d1 m2 t2d3 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2e t2d3 n2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2f t2d3 n4 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2j t2x2 o1b vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nt2k t2x2 o1b t2u9 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nt2l t2u9 t2x1 vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nt2m o2 t2x2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2n o2 o1b t2u8 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2o t2u8 t2x2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nt2r o2 div_rst vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds o2 low in reset while its clock is high

* last cell end of cycle
Nm2c m2x1 o2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nm2a m2x1 o1b m2d1 vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: clock device next to the node, no charge sharing
Nm2b m2d1 o2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nm2j m2x2 o1b vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nm2k m2x2 o1b m2u9 vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nm2l m2u9 m2x1 vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: stage 2 outruns stage 3, no output glitch
Nm2m m2b m2x2 vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nm2n m2b o1b m2u8 vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nm2o m2u8 m2x2 vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: quarter rate, minimum size
Nm2r m2b div_rst vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: holds m2b low in reset while its clock is high
Nm2s m2 m2b vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light load, two gates
Nm2t m2 m2b vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: light load, two gates

* reset
* reset holds o0, o1 and o2 low and m0, m1 and m2 high, the state just after a div pulse, so the
* first div edge comes exactly N dclk rising edges after the release.
Nrsa rstb div_rst vdd vdd pmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static reset complement for one pull-up
Nrsb rstb div_rst vss vss nmos_rvt nfin=1 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(1),1)} $ 1 fin: static reset complement for one pull-up

* output gate
Noga dclkb dclk vdd vdd pmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: clock complement for the output gate only
Nogb dclkb dclk vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: clock complement for the output gate only
Nogc div dclkb ogu1 vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins each: series pull-up gives a sharp div edge into the pfd
Nogd ogu1 xb vdd vdd pmos_rvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins each: series pull-up gives a sharp div edge into the pfd
Noge div dclkb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: fall of div is not timed
Nogf div xb vss vss nmos_rvt nfin=2 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(2),1)} $ 2 fins: fall of div is not timed

cw_dclkb dclkb vss {0.15f*wire}
cw_go go vss {0.15f*wire}
cw_gou1 gou1 vss {0.15f*wire}
cw_l0d1 l0d1 vss {0.15f*wire}
cw_l0d2 l0d2 vss {0.15f*wire}
cw_m0 m0 vss {0.15f*wire}
cw_m1 m1 vss {0.15f*wire}
cw_m1d1 m1d1 vss {0.15f*wire}
cw_m1d8 m1d8 vss {0.15f*wire}
cw_m1d9 m1d9 vss {0.15f*wire}
cw_m1u1 m1u1 vss {0.15f*wire}
cw_m1u2 m1u2 vss {0.15f*wire}
cw_m1u3 m1u3 vss {0.15f*wire}
cw_m1x1 m1x1 vss {0.15f*wire}
cw_m1x2 m1x2 vss {0.15f*wire}
cw_m2 m2 vss {0.15f*wire}
cw_m2b m2b vss {0.15f*wire}
cw_m2d1 m2d1 vss {0.15f*wire}
cw_m2u8 m2u8 vss {0.15f*wire}
cw_m2u9 m2u9 vss {0.15f*wire}
cw_m2x1 m2x1 vss {0.15f*wire}
cw_m2x2 m2x2 vss {0.15f*wire}
cw_o0 o0 vss {0.15f*wire}
cw_o1 o1 vss {0.15f*wire}
cw_o1b o1b vss {0.15f*wire}
cw_o2 o2 vss {0.15f*wire}
cw_ogu1 ogu1 vss {0.15f*wire}
cw_rstb rstb vss {0.15f*wire}
cw_t0d1 t0d1 vss {0.15f*wire}
cw_t0d8 t0d8 vss {0.15f*wire}
cw_t0d9 t0d9 vss {0.15f*wire}
cw_t0u1 t0u1 vss {0.15f*wire}
cw_t0u2 t0u2 vss {0.15f*wire}
cw_t0u3 t0u3 vss {0.15f*wire}
cw_t0x1 t0x1 vss {0.15f*wire}
cw_t0x2 t0x2 vss {0.15f*wire}
cw_t1d1 t1d1 vss {0.15f*wire}
cw_t1d8 t1d8 vss {0.15f*wire}
cw_t1d9 t1d9 vss {0.15f*wire}
cw_t1u1 t1u1 vss {0.15f*wire}
cw_t1u2 t1u2 vss {0.15f*wire}
cw_t1x1 t1x1 vss {0.15f*wire}
cw_t1x2 t1x2 vss {0.15f*wire}
cw_t2d1 t2d1 vss {0.15f*wire}
cw_t2d2 t2d2 vss {0.15f*wire}
cw_t2d3 t2d3 vss {0.15f*wire}
cw_t2u1 t2u1 vss {0.15f*wire}
cw_t2u2 t2u2 vss {0.15f*wire}
cw_t2u8 t2u8 vss {0.15f*wire}
cw_t2u9 t2u9 vss {0.15f*wire}
cw_t2x1 t2x1 vss {0.15f*wire}
cw_t2x2 t2x2 vss {0.15f*wire}
cw_x0d1 x0d1 vss {0.15f*wire}
cw_x0d2 x0d2 vss {0.15f*wire}
cw_x0u8 x0u8 vss {0.15f*wire}
cw_x0u9 x0u9 vss {0.15f*wire}
cw_x0x1 x0x1 vss {0.15f*wire}
cw_x0x2 x0x2 vss {0.15f*wire}
cw_xb xb vss {0.15f*wire}
.ends divider
