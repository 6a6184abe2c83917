Control voltage window
======================

Design
------

vwin tells the logic when vctrl has left its control range (16/56 to 40/56 of vdd). vlow is asserted
while vctrl is below 14/56 of vdd and vhigh while it is above 43/56 of vdd. A loop that has run out of
band drives vctrl past one of these thresholds, which the logic takes as loss of lock with realignment on,
where the phase detector alone shows only a small static error. vwin has 48 devices.

The thresholds come from a ladder of 280 kΩ × rfac (70 kΩ, 145 kΩ and 65 kΩ), so they are fixed shares of
vdd and do not move with rfac. The ladder draws 2.5 μA at tt. The high tap sits three 56ths above the
control range and the low tap two below it, because the highest lock point lies close under 40/56 while
vsearch (19/56) leaves the low comparator ample room. At 42/56 the high comparator had only 24 to 27 mV of
clearance from the top of the control range against a 3σ offset near 29 mV (Mismatch below).

Each threshold has its own clocked comparator, a StrongARM latch followed by a set-reset latch. The low
comparator has a pmos input pair, because its threshold of 0.175 V is too low for an nmos pair, and the high
comparator an nmos input pair. Both evaluate from the falling edge of refck (ref_pg) and rest while refck is
high. The set-reset latches hold the last decision while the comparators rest, so vlow and vhigh change
only just after a falling reference edge and are held for a whole period. The logic retimes them together
with sign and win.

The input pairs have 64 fins a device, which gives an offset sigma of 5.3 mV for the pair (30 mV over the
square root of the fin count, for each of two devices). The latch devices have 12 fins, so that their own
offset, divided by the gain of the input stage at the decision, stays small next to that of the pair. The
clock buffers, tail and rest devices are rvt, which keeps the leakage at 125 °C small next to the ladder
current.

Every comparator input sits behind 400 kΩ × rfac with 25 fF × cfac, on the vctrl side and on the ladder
side alike. The comparators kick their input gates at every decision. The small capacitors take that
charge locally, and because both inputs of a comparator see the same filter, the kick does not turn into
offset. The filters also keep the kick off vctrl. They follow vctrl with a time constant of 10 ns, which is
negligible for a loss-of-lock detector.

vctrl is loaded by the two input filters. At tt the load is 53 fF below 1 MHz, and 37 fF with 1.5 μS at
10 MHz (AC analysis of the cell at vctrl = 0.35 V). The model bench fits it as a series branch of
199 kΩ with 53.6 fF at tt and counts its capacitance in lpf.c2.

Ports
-----

========  =========  ======================================================================
Port      Direction  Function
========  =========  ======================================================================
vctrl     in         loop filter voltage
refck     in         250 MHz reference (ref_pg), the falling edge starts a decision
vlow      out        1 while vctrl is below 14/56 vdd, valid after the falling refck edge
vhigh     out        1 while vctrl is above 43/56 vdd, valid after the falling refck edge
vdd, vss  supply     0.7 V supply and ground
========  =========  ======================================================================

Verification
------------

The testbench benches/vwin.sp clocks refck with a 250 MHz pulse with 15 ps edges through 200 Ω, loaded
also by the inputs of the pulse generator and the bias switches that share ref_pg. vctrl is driven through
2 kΩ × rfac into 40 fF × cfac, the loop filter's series resistor and small capacitor. vlow and vhigh each
drive a logic input and 0.5 fF. vwin has a supply of its own, so that the currents are its own.

vctrl ramps at 2 mV a period from 42/56 to 44/56 of vdd and back, jumps to 15/56, pauses for 40 ns and
ramps from 15/56 to 13/56 and back. A threshold is the mean of the vctrl values at which the output changes
on the way up and on the way down, which cancels the lag of the input filters (given as filter_lag_mv).
The sampling delay is measured from the falling refck edge before each output change. hold_droop_mv is the
largest distance of either output from its rail between its changes, over many edges of both kinds.
vctrl_kick_uv is the peak-to-peak ripple on vctrl while the ramp rests at 42/56. The static current is
averaged over the last nanosecond of 20 ns with the clock stopped low and then high, and clocked_ua is
the mean supply current over four periods.

Results
-------

Schematic, wire 1, run with ``python3 -m dectile.deck benches/vwin.sp --corner C``, which prints the deck's
own CPU time as cpu_s. The thresholds are also given in 56ths of vdd.

===========================  ==========  ==========  ==========
Figure                       tt          ss          ff
===========================  ==========  ==========  ==========
vlow_threshold_v             0.1745      0.1658      0.1832
vlow_threshold_56ths         13.96       13.96       13.96
vhigh_threshold_v            0.5380      0.5111      0.5649
vhigh_threshold_56ths        43.04       43.04       43.04
vlow_clear_of_vsearch_mv     63.0        59.8        66.1
vhigh_clear_of_range_mv      38.0        36.1        39.9
filter_lag_mv                5.9         7.5         5.2
sample_delay_min_ps          61          88          46
sample_delay_max_ps          75          103         56
hold_droop_mv                0.62        0.50        0.80
static_ua                    2.60        3.15        3.31
clocked_ua                   5.61        5.36        6.84
vctrl_kick_uv                146         86          255
CPU time (s), cpu_s          132         149         107
===========================  ==========  ==========  ==========

vlow_clear_of_vsearch_mv is the distance from vsearch (19/56 vdd) down to the low threshold, and
vhigh_clear_of_range_mv the distance from the high limit of the control range (40/56 vdd) up to the high
threshold. The static current stays under the 5 μA allowed at every corner. The CPU times are those of the run,
on a shared machine.

Mismatch
--------

The bench does not cover mismatch. A one-off run at tt with mismatch = 1 and seeds 1 to 10 used a copy of
the deck with a single ramp across each threshold at 4 mV a period, and took each threshold against the same
deck without mismatch. The offsets came out in steps of 4 mV.

=====================  ==============================================  ========
comparator             offsets, seeds 1 to 10 (mV)                     rms (mV)
=====================  ==============================================  ========
low                    -12, -12, -16, 0, 8, 12, 0, 4, -16, -4          10.2
high                   8, 8, 0, -20, -20, 0, 0, 4, -4, 0               9.8
=====================  ==============================================  ========

The offsets were taken with the high tap at 42/56. Moving the tap to 43/56 changes only the ladder, not the
comparators whose devices set the offset. Three times the rms offset of the low comparator (31 mV) lies well
inside its 60 to 66 mV clearance from vsearch, and three times that of the high comparator (29 mV) lies 7 to
11 mV inside its 36 to 40 mV clearance from the high limit of the control range. With the tap at 42/56 the
clearance was 24 to 27 mV, short of 3σ. Ten seeds give the rms offset to about a quarter, and the mismatch bench
must settle it.
