trim bench: all 64 codes in one run at 4 GHz, dclk loaded by the divider
.include ../circuits/trim.sp
.include ../circuits/divider.sp
.include ../circuits/outbuf.sp

* supply and the tap edge
* the source drives a copy of the vco tap inverter, so tap has the edge of the ring's own buffer.
vsupply vdd 0 {vdd}
vtap tapsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)
rtap tapsrc tb 200
Ntapp tap tb vdd vdd pmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: as the vco tap inverter
Ntapn tap tb 0 0 nmos_slvt nfin=4 l=20n delvtrand={mismatch*agauss(0,0.030/sqrt(4),1)} $ 4 fins: as the vco tap inverter
xoutbuf tap clkout vdd 0 outbuf
cclkout clkout 0 20f

* trim code, counting up one code every four tap periods
* each bit is a square wave of twice the period of the bit below. code k is held from
* 1.1 ns + k * 1 ns, and the tap edge that is timed comes 670 ps after each change, so the
* loads that were just switched off have settled.
vt0 t0src 0 pulse(0 {vdd} 2.1n 20p 20p 980p 2n)
vt1 t1src 0 pulse(0 {vdd} 3.1n 20p 20p 1.98n 4n)
vt2 t2src 0 pulse(0 {vdd} 5.1n 20p 20p 3.98n 8n)
vt3 t3src 0 pulse(0 {vdd} 9.1n 20p 20p 7.98n 16n)
vt4 t4src 0 pulse(0 {vdd} 17.1n 20p 20p 15.98n 32n)
vt5 t5src 0 pulse(0 {vdd} 33.1n 20p 20p 31.98n 64n)
rt0 t0src trim0 1k
rt1 t1src trim1 1k
rt2 t2src trim2 1k
rt3 t3src trim3 1k
rt4 t4src trim4 1k
rt5 t5src trim5 1k

* device under test and its load, the divider counting by 16
xtrim tap trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd 0 trim
vn4 n4 0 {vdd}
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vrst div_rst 0 0
xdiv dclk n4 n3 n2 n1 n0 div_rst div vdd 0 divider
cdiv div 0 1f

* wire loads
cw_tb tb 0 {0.15f*wire}
cw_tap tap 0 {0.15f*wire}
cw_dclk dclk 0 {0.15f*wire}
cw_div div 0 {0.15f*wire}
cw_trim0 trim0 0 {0.15f*wire}
cw_trim1 trim1 0 {0.15f*wire}
cw_trim2 trim2 0 {0.15f*wire}
cw_trim3 trim3 0 {0.15f*wire}
cw_trim4 trim4 0 {0.15f*wire}
cw_trim5 trim5 0 {0.15f*wire}

.control
option method=trap
tran 0.5p 65.4n 0 1p uic
let half = v(vdd)[0]/2

* delay of the tap rising edge at 1.77 ns + k * 1 ns for every code k
let k = 0
let stepmax = -1
let stepmin = 1
while k < 64
  let edge = 8 + 4*k
  meas tran ttap when v(tap)=$&half rise=$&edge
  meas tran tclk when v(dclk)=$&half rise=1 td=$&ttap
  let delay = (tclk - ttap)*1e12
  echo "code $&k delay $&delay ps"
  if k = 0
    let dfirst = delay
  end
  if k = 32
    let dmid = delay
  end
  if k > 0
    let step = delay - dprev
    if step > stepmax
      let stepmax = step
    end
    if step < stepmin
      let stepmin = step
    end
  end
  let dprev = delay
  let k = k + 1
end

* dclk edge and high time at the end codes
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran tap0 when v(tap)=$&half rise=8
meas tran tap32 when v(tap)=$&half rise=136
meas tran tap63 when v(tap)=$&half rise=260
meas tran tr10 when v(dclk)=$&lo rise=1 td=$&tap32
meas tran tr90 when v(dclk)=$&hi rise=1 td=$&tap32
meas tran th0 when v(dclk)=$&half rise=1 td=$&tap0
meas tran tl0 when v(dclk)=$&half fall=1 td=$&th0
meas tran th63 when v(dclk)=$&half rise=1 td=$&tap63
meas tran tl63 when v(dclk)=$&half fall=1 td=$&th63
let dclk_rise_ps = (tr90 - tr10)*1e12
let dclk_high_0_ps = (tl0 - th0)*1e12
let dclk_high_63_ps = (tl63 - th63)*1e12

let delay_mid_ps = dmid
let step_max_ps = stepmax
let step_min_ps = stepmin
let range_low_ps = dmid - dfirst
let range_high_ps = dprev - dmid
echo "delay_mid_ps = $&delay_mid_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "range_low_ps = $&range_low_ps"
echo "range_high_ps = $&range_high_ps"
echo "dclk_rise_ps = $&dclk_rise_ps"
echo "dclk_high_0_ps = $&dclk_high_0_ps"
echo "dclk_high_63_ps = $&dclk_high_63_ps"
.endc
.end
