charge pump noise: output current while up and dn both conduct, code 10, vctrl at half supply
.include ../../circuits/cp.sp

vsupply vdd 0 {vdd} ac 1
vcp_en cp_en 0 {vdd}
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0

* The 5 uA source stands in for ib_cp without its noise, which belongs to the bias block.
iib vdd ib 5u

* up and dn held on, as during the reset overlap
vup up 0 {vdd}
vupb up_b 0 0
vdn dn 0 {vdd}
vdnb dn_b 0 0
xcp up up_b dn dn_b icp3 icp2 icp1 icp0 cp_en ib cpout vdd 0 cp

* the output current into vctrl, read as a voltage by a noiseless transresistance of 1 ohm
vsense cpout held 0
vheld held 0 {vdd/2}
hsense sense 0 vsense 1
rsense sense 0 1meg noisy=0
cw_cpout cpout 0 {0.15f*wire}

* .noise runs on the sparse solver, because KLU breaks it.
.option sparse rshunt=1e12 noopiter
.control
op
let net = i(vsense)
echo "i_net = $&net"
noise v(sense) vsupply dec 10 1e3 1e9 1
setplot noise1
set filetype=ascii
write noise.raw
rusage time
.endc
.end
