trim delay from tap to dclk at every code, one code a period at 4 GHz
.include ../../circuits/trim.sp
.include ../../circuits/outbuf.sp
.param stop=33.2n tmax=1.5p

* supply and the tap edge
* the source drives a copy of the vco tap inverter, so tap has the edge of the ring's own buffer.
vsupply vdd 0 {vdd}
vtap tapsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)
rtap tapsrc tb 200
Ntapp tap tb vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: as the vco tap inverter
Ntapn tap tb 0 0 nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: as the vco tap inverter
xoutbuf tap clkout vdd 0 outbuf
cclkout clkout 0 20f

* trim code, counting up one code every tap period
* each bit is a square wave of twice the period of the bit below. code k is held from
* 1.13 ns + k * 0.25 ns, so every change comes after the dclk edge of the code before it, and
* the next rising tap edge, 140 ps after the change, is timed.
vt0 t0src 0 pulse(0 {vdd} 1.38n 20p 20p 230p 0.5n)
vt1 t1src 0 pulse(0 {vdd} 1.63n 20p 20p 480p 1n)
vt2 t2src 0 pulse(0 {vdd} 2.13n 20p 20p 980p 2n)
vt3 t3src 0 pulse(0 {vdd} 3.13n 20p 20p 1.98n 4n)
vt4 t4src 0 pulse(0 {vdd} 5.13n 20p 20p 3.98n 8n)
vt5 t5src 0 pulse(0 {vdd} 9.13n 20p 20p 7.98n 16n)
vt6 t6src 0 pulse(0 {vdd} 17.13n 20p 20p 15.98n 32n)
rt0 t0src trim0 1k
rt1 t1src trim1 1k
rt2 t2src trim2 1k
rt3 t3src trim3 1k
rt4 t4src trim4 1k
rt5 t5src trim5 1k
rt6 t6src trim6 1k

* device under test and its load
* dclk carries the gates that the divider puts on it (7 pmos and 8 nmos fins in the counter and
* the 2-fin clock inverter of the output gate), as the reference buffer's replica of the divider
* does. The whole divider would more than double the run time, and with it the delays differ
* by under 0.4 ps.
xtrim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd 0 trim
Ndlp dload dclk vdd vdd pmos_rvt nfin=7 l=20n
Ndln dload dclk 0 0 nmos_rvt nfin=8 l=20n
Ndop dclkb dclk vdd vdd pmos_rvt nfin=2 l=20n
Ndon dclkb dclk 0 0 nmos_rvt nfin=2 l=20n

* wire loads
cw_tb tb 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_dload dload 0 {0.15f*wire}
cw_dclkb dclkb 0 {0.15f*wire}
cw_trim0 trim0 0 {0.15f*wire}
cw_trim1 trim1 0 {0.15f*wire}
cw_trim2 trim2 0 {0.15f*wire}
cw_trim3 trim3 0 {0.15f*wire}
cw_trim4 trim4 0 {0.15f*wire}
cw_trim5 trim5 0 {0.15f*wire}
cw_trim6 trim6 0 {0.15f*wire}

.option method=gear
.tran 0.5p {stop} 0 {tmax} uic
.control
run
wrdata trim.txt v(tap) v(dclk)
rusage time
.endc
.end
