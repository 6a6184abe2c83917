* charge pump: current by code, up and down matching over vctrl, static phase offset with the pfd
.include ../circuits/cp.sp
.include ../circuits/pfd.sp

vdd vdd 0 {vdd}
ven cp_en 0 {vdd}
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0

* pump a, driven by sources
* The 5 uA source stands in for the bias block's ib_cp output, so the pump is measured on its own.
* up and dn are sources with 15 ps edges through 200 ohm: overlaps of 0.5 and 1.5 ns, then up alone for 0.5 and 1.5 ns,
* then from 26 ns ten overlaps of 40 ps that stand in for the pfd's reset pulse.
iiba vdd iba 5u
vupa upas 0 pwl(0 0 1n 0 1.015n {vdd} 1.5n {vdd} 1.515n 0 3.5n 0 3.515n {vdd} 5n {vdd} 5.015n 0
+ 6.5n 0 6.515n {vdd} 7n {vdd} 7.015n 0 9n 0 9.015n {vdd} 10.5n {vdd} 10.515n 0
+ 26n 0 26.015n {vdd} 26.04n {vdd} 26.055n 0
+ 30n 0 30.015n {vdd} 30.04n {vdd} 30.055n 0
+ 34n 0 34.015n {vdd} 34.04n {vdd} 34.055n 0
+ 38n 0 38.015n {vdd} 38.04n {vdd} 38.055n 0
+ 42n 0 42.015n {vdd} 42.04n {vdd} 42.055n 0
+ 46n 0 46.015n {vdd} 46.04n {vdd} 46.055n 0
+ 50n 0 50.015n {vdd} 50.04n {vdd} 50.055n 0
+ 54n 0 54.015n {vdd} 54.04n {vdd} 54.055n 0
+ 58n 0 58.015n {vdd} 58.04n {vdd} 58.055n 0
+ 62n 0 62.015n {vdd} 62.04n {vdd} 62.055n 0)
vupba upbas 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 1.5n 0 1.515n {vdd} 3.5n {vdd} 3.515n 0 5n 0 5.015n {vdd}
+ 6.5n {vdd} 6.515n 0 7n 0 7.015n {vdd} 9n {vdd} 9.015n 0 10.5n 0 10.515n {vdd}
+ 26n {vdd} 26.015n 0 26.04n 0 26.055n {vdd}
+ 30n {vdd} 30.015n 0 30.04n 0 30.055n {vdd}
+ 34n {vdd} 34.015n 0 34.04n 0 34.055n {vdd}
+ 38n {vdd} 38.015n 0 38.04n 0 38.055n {vdd}
+ 42n {vdd} 42.015n 0 42.04n 0 42.055n {vdd}
+ 46n {vdd} 46.015n 0 46.04n 0 46.055n {vdd}
+ 50n {vdd} 50.015n 0 50.04n 0 50.055n {vdd}
+ 54n {vdd} 54.015n 0 54.04n 0 54.055n {vdd}
+ 58n {vdd} 58.015n 0 58.04n 0 58.055n {vdd}
+ 62n {vdd} 62.015n 0 62.04n 0 62.055n {vdd})
vdna dnas 0 pwl(0 0 1n 0 1.015n {vdd} 1.5n {vdd} 1.515n 0 3.5n 0 3.515n {vdd} 5n {vdd} 5.015n 0
+ 26n 0 26.015n {vdd} 26.04n {vdd} 26.055n 0
+ 30n 0 30.015n {vdd} 30.04n {vdd} 30.055n 0
+ 34n 0 34.015n {vdd} 34.04n {vdd} 34.055n 0
+ 38n 0 38.015n {vdd} 38.04n {vdd} 38.055n 0
+ 42n 0 42.015n {vdd} 42.04n {vdd} 42.055n 0
+ 46n 0 46.015n {vdd} 46.04n {vdd} 46.055n 0
+ 50n 0 50.015n {vdd} 50.04n {vdd} 50.055n 0
+ 54n 0 54.015n {vdd} 54.04n {vdd} 54.055n 0
+ 58n 0 58.015n {vdd} 58.04n {vdd} 58.055n 0
+ 62n 0 62.015n {vdd} 62.04n {vdd} 62.055n 0)
vdnba dnbas 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 1.5n 0 1.515n {vdd} 3.5n {vdd} 3.515n 0 5n 0 5.015n {vdd}
+ 26n {vdd} 26.015n 0 26.04n 0 26.055n {vdd}
+ 30n {vdd} 30.015n 0 30.04n 0 30.055n {vdd}
+ 34n {vdd} 34.015n 0 34.04n 0 34.055n {vdd}
+ 38n {vdd} 38.015n 0 38.04n 0 38.055n {vdd}
+ 42n {vdd} 42.015n 0 42.04n 0 42.055n {vdd}
+ 46n {vdd} 46.015n 0 46.04n 0 46.055n {vdd}
+ 50n {vdd} 50.015n 0 50.04n 0 50.055n {vdd}
+ 54n {vdd} 54.015n 0 54.04n 0 54.055n {vdd}
+ 58n {vdd} 58.015n 0 58.04n 0 58.055n {vdd}
+ 62n {vdd} 62.015n 0 62.04n 0 62.055n {vdd})
rupa upas upa 200
rupba upbas upba 200
rdna dnas dna 200
rdnba dnbas dnba 200
xcpa upa upba dna dnba icp3 icp2 icp1 icp0 cp_en iba outa vdd 0 cp
vsensea outa vca 0

* 100 pF holds vctrl at vseta while the charge is counted
vseta seta 0 {0.5*vdd}
cbiga vca seta 100p
rbiga vca seta 1meg

* pump b, driven by the pfd at zero phase error
iibb vdd ibb 5u
vref refs 0 pulse(0 {vdd} 6n 15p 15p 1.985n 4n)
vdiv divs 0 pulse(0 {vdd} 6n 15p 15p 1.985n 4n)
vrst rsts 0 pwl(0 {vdd} 5n {vdd} 5.015n 0)
rref refs refp 200
rdiv divs divp 200
rrst rsts rstp 200
xpfd refp divp rstp upp upbp dnp dnbp vdd 0 pfd
xcpb upp upbp dnp dnbp icp3 icp2 icp1 icp0 cp_en ibb outb vdd 0 cp
vsenseb outb vcb 0
cbigb vcb setb 100p
rbigb vcb setb 1meg
vsetb setb 0 {0.5*vdd}

* wire loads
cw_refp refp 0 {0.15f*wire}
cw_divp divp 0 {0.15f*wire}
cw_upp upp 0 {0.15f*wire}
cw_upbp upbp 0 {0.15f*wire}
cw_dnp dnp 0 {0.15f*wire}
cw_dnbp dnbp 0 {0.15f*wire}
cw_upa upa 0 {0.15f*wire}
cw_upba upba 0 {0.15f*wire}
cw_dna dna 0 {0.15f*wire}
cw_dnba dnba 0 {0.15f*wire}
cw_vca vca 0 {0.15f*wire}
cw_vcb vcb 0 {0.15f*wire}

* The operating point goes straight to gmin stepping, with 10 Gohm from every node to ground, because plain
* iteration reports a singular matrix at some vctrl steps before it recovers. With 1 Tohm every stepping
* method failed at ff on a pfd-internal node; 10 Gohm leaks 70 pA, far below the smallest pump current.
.option method=trap rshunt=1e10 noopiter
.control
op
let supply = v(vdd)
set supply = "$&supply"
let half = 0.5*$supply
set half = "$&half"
set worst = 0
set worst10 = 0

* static phase offset at code 10 with the pfd
* Every run keeps the same maximum step, because ngspice aborts a later run whose maximum step differs.
tran 0.5p 66n 0 1p
meas tran qpfd integ i(vsenseb) from=25.9n to=65.9n
meas tran qsources integ i(vsensea) from=25.9n to=65.9n
let sourcecharge = qsources/10
set sourcecharge = "$&sourcecharge"
meas tran reset trig v(upp) val=$half rise=5 targ v(upp) val=$half fall=5
let charge = qpfd/10
set charge = "$&charge"
let reset = reset*1e12
set reset = "$&reset"

* code 10 at four vctrl levels, codes 0 and 15 at the ends and the middle
foreach code 10 0 15
  let bit3 = floor($code/8)%2*$supply
  let bit2 = floor($code/4)%2*$supply
  let bit1 = floor($code/2)%2*$supply
  let bit0 = $code%2*$supply
  alter vicp3 dc=$&bit3
  alter vicp2 dc=$&bit2
  alter vicp1 dc=$&bit1
  alter vicp0 dc=$&bit0
  set fractions = ( 0.2857 0.5 0.7143 )
  if $code = 10
    set fractions = ( 0.2857 0.3393 0.5 0.7143 )
  end
  foreach fraction $fractions
    let level = $fraction*$supply
    set level = "$&level"
    alter vseta dc=$level
    tran 0.5p 12n 0 1p
    meas tran qshort integ i(vsensea) from=0.9n to=3.4n
    meas tran qlong integ i(vsensea) from=3.4n to=6.4n
    meas tran qupshort integ i(vsensea) from=6.4n to=8.9n
    meas tran quplong integ i(vsensea) from=8.9n to=11.9n
    let iup = (quplong - qupshort)/1n
    let idiff = (qlong - qshort)/1n
    let mismatch = 100*idiff/iup
    let magnitude = abs(mismatch)
    echo "code $code vctrl $level up_ua $&iup diff_ua $&idiff mismatch_pct $&mismatch"
    if magnitude > $worst
      set worst = "$&magnitude"
    end
    if $code = 10
      if magnitude > $worst10
        set worst10 = "$&magnitude"
      end
    end
    if $fraction = 0.5
      let current = iup*1e6
      set icp$code = "$&current"
    end
  end
end

let offset = -1e12*$charge/($icp10*1e-6)
let sourceoffset = -1e12*$sourcecharge/($icp10*1e-6)
let span = $icp15/$icp0

echo "icp_code0_ua = $icp0"
echo "icp_code10_ua = $icp10"
echo "icp_code15_ua = $icp15"
echo "icp_span = $&span"
echo "mismatch_pct = $worst10"
echo "mismatch_all_codes_pct = $worst"
echo "reset_overlap_ps = $reset"
echo "static_phase_offset_ps = $&offset"
echo "static_phase_offset_sources_ps = $&sourceoffset"
.endc
.end
