bias start-up from en, vhold at every vsel, the pump current at every code
.include ../../circuits/bias.sp
.include ../../circuits/cp.sp
.include ../../circuits/lpf.sp
.param ten=2n tsweep=480n tcode=5n stop=560n tmax=40p up=0 tramp=5n

* The supply is at vdd from the start (up=0), or ramps from 0 to vdd in tramp (up=1), so that the
* operating point is that of an unpowered tile and the bias starts from power-up.
vsupply vdd 0 pwl(0 {(1-up)*vdd} {tramp} {vdd})

* reference clock, 250 MHz with 15 ps edges through 200 ohm
vrefck refs 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
rrefck refs refck 200

* en rises at ten; vsel counts from 00 to 11 in the 80 ns before tsweep, 20 ns a code
ven ens 0 dc 0 pwl(0 0 {ten} 0 {ten+15p} {vdd})
ren ens en 200
vsel1 vsel1 0 pwl(0 0 {tsweep-40n} 0 {tsweep-40n+20p} {vdd})
vsel0 vsel0 0 pwl(0 0 {tsweep-60n} 0 {tsweep-60n+20p} {vdd} {tsweep-40n} {vdd} {tsweep-40n+20p} 0
+ {tsweep-20n} 0 {tsweep-20n+20p} {vdd})
xbias refck en vsel1 vsel0 ibvco ibcp vhold vdd 0 bias

* ib_vco into a copy of the vco's input: its diode, its capacitor and its legs, whose drain
* current is the ring's current
vsensevco ibvco ibvcoin 0
Nvcoib ibvcoin ibvcoin 0 0 nmos_rvt nfin=8 l=40n
cvcoib ibvcoin 0 {40p*cfac}
vsenselegs vdd legs 0
Nvcolegs legs ibvcoin 0 0 nmos_rvt nfin=86 l=40n

* ib_cp into the charge pump, up held on into vctrl at vdd/2
* The code is 10 until tsweep and then counts from 0 to 15, one code every tcode.
vsensecp ibcp ibcpin 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp3 icp3 0 pulse({vdd} 0 {tsweep} 20p 20p {8*tcode-20p} {16*tcode})
vicp2 icp2 0 pulse(0 {vdd} {tsweep+4*tcode} 20p 20p {4*tcode-20p} {8*tcode})
vicp1 icp1 0 pulse({vdd} 0 {tsweep} 20p 20p {2*tcode-20p} {4*tcode})
vicp0 icp0 0 pulse(0 {vdd} {tsweep+tcode} 20p 20p {tcode-20p} {2*tcode})
xcp up upb dn dnb icp3 icp2 icp1 icp0 vdd ibcpin cpout vdd 0 cp
vsenseout cpout 0 {0.5*vdd}

* vhold loaded by the loop filter's hold switch, held open
vholdctl hold 0 0
vacq acq 0 0
xlpf vfilt vhold hold acq vdd 0 lpf
rfilt vfilt 0 1meg

* wire loads
cw_refck refck 0 {0.15f*wire}
cw_en en 0 {0.15f*wire}
cw_ibvco ibvco 0 {0.15f*wire}
cw_legs legs 0 {0.15f*wire}
cw_ibcp ibcp 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}

* With up=0 the transient starts from the operating point with en low, the state of a bias whose supply
* has long been up. With up=1 it starts from power-up: the ring's reference amplifier first slews the
* 4 pF on gvcf, so en must come at least 1.5 us after the supply is within its range for the logic's
* 320-cycle wait to cover the ring's settling (datasheet, Operating conditions).
* At 1 Tohm from every node the operating point fails at ff (every stepping method, at node refck).
* 10 Gohm converges at every corner and leaks 70 pA a node, far below the bias currents.
.option method=trap rshunt=1e10 noopiter
.tran 5p {stop} 0 {tmax}
.control
run
wrdata bias.txt v(en) i(vsensevco) i(vsensecp) i(vsenseout) v(vhold) i(vsenselegs)
rusage time
.endc
.end
