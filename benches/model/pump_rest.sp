charge pump at rest: up and dn low, vctrl held at half supply, code 10
.include ../../circuits/cp.sp

vsupply vdd 0 {vdd}
iib vdd ib 5u
vcp_en cp_en 0 {vdd}
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib cpout vdd 0 cp
vheld cpout 0 {vdd/2}

* The operating point goes straight to gmin stepping, with 1 Tohm from every node to ground,
* as in the pump's own testbench.
.option rshunt=1e12 noopiter
.control
op
set filetype=ascii
write rest.raw
rusage time
.endc
.end
