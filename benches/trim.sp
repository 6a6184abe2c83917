trim bench: all 128 codes in one run at 4 GHz, dclk loaded by the divider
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

* trim code, counting up one code every two tap periods
* code k is held from 1 ns + k * 0.5 ns, and the first rising tap edge 250 ps after each change
* is timed. each bit is a square wave of twice the period of the bit below.
vt0 t0src 0 pulse(0 {vdd} 1.5n 20p 20p 480p 1n)
vt1 t1src 0 pulse(0 {vdd} 2n 20p 20p 980p 2n)
vt2 t2src 0 pulse(0 {vdd} 3n 20p 20p 1.98n 4n)
vt3 t3src 0 pulse(0 {vdd} 5n 20p 20p 3.98n 8n)
vt4 t4src 0 pulse(0 {vdd} 9n 20p 20p 7.98n 16n)
vt5 t5src 0 pulse(0 {vdd} 17n 20p 20p 15.98n 32n)
vt6 t6src 0 pulse(0 {vdd} 33n 20p 20p 31.98n 64n)
rt0 t0src trim0 1k
rt1 t1src trim1 1k
rt2 t2src trim2 1k
rt3 t3src trim3 1k
rt4 t4src trim4 1k
rt5 t5src trim5 1k
rt6 t6src trim6 1k

* device under test and its load, the divider counting by 16
xtrim tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 dclk vdd 0 trim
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
cw_trim6 trim6 0 {0.15f*wire}

.control
option method=trap
tran 0.5p 65n 0 1p uic
let half = v(vdd)[0]/2

* delay of the first rising tap edge 250 ps after each code change
let k = 0
let stepmax = -1
let stepmin = 1
while k < 128
  let start = 1.25n + k*0.5n
  meas tran ttap when v(tap)=$&half rise=1 td=$&start
  meas tran tdelay trig v(tap) val=$&half rise=1 td=$&start targ v(dclk) val=$&half rise=1 td=$&start
  let delay = tdelay*1e12
  if k = 0
    let dfirst = delay
    let tap0 = ttap
  end
  let rel = delay - dfirst
  echo "code $&k delay $&delay rel $&rel ps"
  if k = 64
    let dmid = delay
    let tap64 = ttap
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
let tap127 = ttap

* dclk edge and high time at the end codes
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran tr10 when v(dclk)=$&lo rise=1 td=$&tap64
meas tran tr90 when v(dclk)=$&hi rise=1 td=$&tap64
meas tran th0 when v(dclk)=$&half rise=1 td=$&tap0
meas tran tl0 when v(dclk)=$&half fall=1 td=$&th0
meas tran th127 when v(dclk)=$&half rise=1 td=$&tap127
meas tran tl127 when v(dclk)=$&half fall=1 td=$&th127
let dclk_rise_ps = (tr90 - tr10)*1e12

* divider count over the whole sweep
* every code is counted through, so a dclk too short for the divider at any code shows here.
let count_errors = 0
let edge = 1
meas tran tdiv when v(div)=$&half rise=1 td=1n
while edge < 15
  let edge = edge + 1
  let tprev = tdiv
  meas tran tdiv when v(div)=$&half rise=$&edge td=1n
  let count = (tdiv - tprev)/250p
  if abs(count - 16) > 0.5
    let count_errors = count_errors + 1
  end
end
let dclk_high_0_ps = (tl0 - th0)*1e12
let dclk_high_127_ps = (tl127 - th127)*1e12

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
echo "dclk_high_127_ps = $&dclk_high_127_ps"
echo "div_count_errors = $&count_errors"
.endc
.end
