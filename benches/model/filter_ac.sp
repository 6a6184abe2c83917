loop filter impedance at vctrl with acq low and high, hold open
.include ../../circuits/lpf.sp

vsupply vdd 0 {vdd}
vhold vhold 0 {vdd/2}
vholdctl hold 0 0
vacq acq 0 0
xlpf vctrl vhold hold acq vdd 0 lpf

* vctrl held at half supply through 10 Mohm; a 1 A ac current drives it
vstart start 0 {vdd/2}
rstart vctrl start 10meg
iprobe 0 vctrl dc 0 ac 1
cw_vctrl vctrl 0 {0.15f*wire}

.control
op
let supply = v(vdd)
set supply = "$&supply"
ac dec 20 1e5 1e8
let real = real(v(vctrl))
let imag = imag(v(vctrl))
wrdata acq_low.txt real imag
alter vacq dc = $supply
ac dec 20 1e5 1e8
let real = real(v(vctrl))
let imag = imag(v(vctrl))
wrdata acq_high.txt real imag
rusage time
.endc
.end
