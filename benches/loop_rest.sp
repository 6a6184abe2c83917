loop rest state: charge pump, filter and bias with vctrl held
{cells}

xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib_cp vctrl vdd 0 cp
xlpf vctrl vhold hold acq vdd 0 lpf
xbias ref_pg en vsel1 vsel0 ib_vco ib_cp vhold vdd 0 bias

* the ring's input diode, behind an ammeter
vring ib_vco ib_ring 0
nring ib_ring ib_ring 0 0 nmos_rvt nfin=8 l=40n

* top-level wire loads
cw_vctrl vctrl 0 {{0.15f*wire}}
cw_vhold vhold 0 {{0.15f*wire}}
cw_ib_vco ib_vco 0 {{0.15f*wire}}
cw_ib_cp ib_cp 0 {{0.15f*wire}}
cw_ref_pg ref_pg 0 {{0.15f*wire}}

* supply, idle pump inputs and codes
vsupply vdd 0 {{vdd}}
vup up 0 0
vdn dn 0 0
vup_b up_b 0 {{vdd}}
vdn_b dn_b 0 {{vdd}}
{codes}

* reference clock, rising at 1 ns and every period after
vref refsrc 0 pulse(0 {{vdd}} 1n 15p 15p 1.985n 4n)
rref refsrc ref_pg 200

* vctrl held at the preset
vctl vctl_src 0 {vctrl:.6f}
rctl vctl_src vctrl 1k

{initial}

* Only the last reference period is kept, which holds the memory of a long run down.
.options method=trap rshunt=1e10 klu
.tran 1p {stop:.6e} {keep_from:.6e} 5p{start}
.control
set filetype=ascii
run
write rest.raw
meas tran ib_ring avg i(vring) from={keep_from:.6e} to={stop:.6e}
.endc
.end
