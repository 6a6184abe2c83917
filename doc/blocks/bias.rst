Bias
====

Design
------

The bias block gives the ring its reference current ib_vco, the charge pump its reference current ib_cp, and the
hold voltage vhold for the loop filter. It has 35 devices.

Hold voltage
~~~~~~~~~~~~

A resistor ladder of 17.5 kΩ × rfac from vdd to vss has taps at 16, 19, 28 and 40 of 56 equal parts. These are the
low limit of the control range (2/7 vdd), vsearch (an eighth of the range above the low limit, 19/56 vdd), the
middle (1/2 vdd) and the high limit (5/7 vdd). The taps follow vdd and do not move with rfac. A two-level mux of
slvt transmission gates, vsel0 first and vsel1 second, selects the tap. vhold is a DC node that drives only the
hold switch of the loop filter, and its source resistance is that of the ladder tap (at most 4.4 kΩ at tt) and the
two gates. The ladder draws 40 μA at tt and stays on while en is low.

=====  ===========  ==========
vsel   tap          vhold, tt
=====  ===========  ==========
00     16/56 vdd    0.200 V
01     19/56 vdd    0.2375 V
10     28/56 vdd    0.350 V
11     40/56 vdd    0.500 V
=====  ===========  ==========

When hold closes, vhold is dragged towards vctrl until the filter has settled, by up to about 75 mV on the
taps. The current references therefore never use this ladder.

Reference voltage
~~~~~~~~~~~~~~~~~

Both reference amplifiers take vdd/2 (tref) from a ladder of their own, two resistors of 8.75 kΩ × rfac with
1 pF × cfac on the tap. It draws 40 μA (28 μW) at tt, and the low tap resistance keeps the amplifiers' input
kick small. A hold step moves tref by under 3 μV at every corner.

Ring current
~~~~~~~~~~~~

An amplifier with an slvt pmos input pair holds tref across a resistor of 8.75 kΩ × rfac through a pmos of
16 fins, and an equal pmos sources ib_vco into the ring's input diode. ib_vco is about 40 μA at tt and follows
vdd / rfac, from about 0.8 to 1.3 times that over the corners, which the ring's bands absorb. The reference drain
sits at tref, close to the voltage of the ring's input diode, so the copy error is small. The current is four
times that of the first bias, because the noise of the copy is a smaller part of a larger current and the ring
takes four times its first current (see Ring oscillator).

The node that sets ib_vco is gvcf, the gate of the copy. It is fed from the amplifier output through 5 kΩ × rfac
and carries 4 pF × cfac to vdd, so its impedance is low and noise or coupled charge above 8 MHz is filtered,
where realignment and the loop no longer suppress the ring's frequency noise. The copy and the reference
device each have 2.5 kΩ × rfac in their source, which lowers the ring's sensitivity to gvcf and the copy's own
current noise. The 0.1 V across the resistor leaves the copy in saturation down to ss, where the ring's input
sits at about 0.43 V.

Above a few megahertz the noise of ib_vco comes almost all from the copy itself: its source resistor, its
channel and its enable switch give 0.8 to 0.9 of it from 10 to 40 MHz. No filter in the bias can reach that
noise, because it leaves the block as a current. The ring's input capacitor (40 pF × cfac on ib) filters it
instead, together with the noise of the ring's input diode.

Charge pump current
~~~~~~~~~~~~~~~~~~~

ib_cp is drawn by a switched capacitor C_s of 57.8 fF × cfac, of the same kind as the filter's C1. While refck is
low a pmos switch charges C_s from node sca, and while refck is high an nmos switch empties it. A second amplifier
holds sca at tref through a pmos of 2 fins, so the average current is C_s × vdd/2 × f_ref, 5 μA at tt.
An equal pmos sources ib_cp into the charge pump. Because I_cp follows C_s, the ratio I_cp / C1 depends only on vdd
and the reference frequency and not on the passive spread.

Both switches take refck directly. The pmos passes only while refck is below about 0.2 V and the nmos only above
about 0.3 V, so the two never conduct together and no non-overlapping clock is needed. sca carries 0.25 pF, the
amplifier output 1 pF, and a 100 kΩ, 0.2 pF filter sits before the output pmos. The ripple at 250 MHz on ib_cp
stays well under 0.2 %.

Start-up
~~~~~~~~

At the DC operating point the switched capacitor carries no current, so ib_cp starts at zero and builds up once
refck runs. The settling time to 1 % is given in the results. A deck that must start with the loop in lock either
runs that long first or presets xbias.gcp, xbias.gcpf and xbias.sca with .ic to their settled values.

From power-up every node starts at zero, and the reference amplifier of ib_vco, which sinks only a few
microamperes, first slews the 4 pF on gvcf. en written soon after the supply comes up therefore finds ib_vco still
rising, and at ss the ring's input settles long after the logic's bias wait of 1.28 μs. en must come at least
1.5 μs after the supply is within its range (datasheet, Operating conditions); the runs are under Results.

Enable
~~~~~~

en low opens a pmos switch in the source of the ib_vco copy and pulls the gate of the ib_cp copy to vdd, so both
currents stop. The reference device of ib_vco has an equal switch that is always on. The amplifiers, gvcf and
both ladders keep running, so ib_vco returns at once when en rises and ib_cp with the 20 ns time constant of
its output filter. The ring itself follows within a few hundred nanoseconds, while ib_vco charges the capacitor
on its input. Pulling gvcf to vdd instead would leave the amplifier, which sinks only a few microamperes,
hundreds of nanoseconds to slew its 4 pF back.

Ports
-----

========  =========  ==============================================================
Port      Direction  Function
========  =========  ==============================================================
refck     in         250 MHz reference (ref_pg) that clocks the switched capacitor
en        in         low turns ib_vco and ib_cp off
vsel1     in         hold voltage select, MSB
vsel0     in         hold voltage select, LSB
ib_vco    out        38 μA at tt, sourced into the ring's input diode and its capacitor
ib_cp     out        5 μA at tt, sourced into the charge pump's input diode
vhold     out        hold voltage for the loop filter
vdd, vss  supply     0.7 V supply and ground
========  =========  ==============================================================

Verification
------------

Every testbench clocks refck with a 250 MHz pulse with 15 ps edges through 200 Ω, and ib_vco flows into a copy
of the ring's input (its diode, its 40 pF × cfac capacitor and the gate load of its legs) or into the ring itself.

benches/bias.sp feeds ib_cp into the real charge pump at code 10, whose up current is held on into a vctrl of
vdd/2, and loads vhold with the real loop filter with its hold switch open. vsel steps through 00, 01, 10 and 11
at 300 ns intervals, en falls at 1.3 μs and rises again at 1.5 μs. The currents are averaged from 1.2 to 1.3 μs,
the ripple is peak to peak over the same window, and icp_over_c1 is the pump's code 10 current over 0.5 pF × cfac,
the filter's C1. ring_input_settle_ns is the time from the second rise of en until the current of the copy's legs
is back within 1 % of its value before en fell, which is how long the ring takes to follow ib_vco.

benches/holdstep.sp loads the bias with the real loop filter, the charge pump (idle, cp_en low, its output on
vctrl) and the ring's input diode. vctrl starts at the high limit (40/56 vdd), vsel selects vsearch, and hold
closes at 500 ns, after the switched capacitor has settled. The move of each current is its largest distance
over the next 300 ns from its mean over the 100 ns before the step, so ib_cp's move includes half of its ripple.

benches/ringbias.py runs benches/ringbias.sp, the vco with the real bias, the output buffer, the open
realignment switch and a copy of the trim's input stage. It searches for the highest band that runs at or below
4 GHz with vctrl at vsearch, as the logic does, and then measures the ring frequency over 20 periods at that
band with vctrl at the middle of the range. Each probe is a series source of 1 mV in the bias cell (10 mV on
vctrl): on the gate of the copy (gvcf), at the input of its filter (gvc), and on the amplifier's two inputs
(tref and vcx). Each run starts from the operating point with the probe in place, so the bias is settled.

Results
-------

All figures are from the schematic with wire = 1, with the ring-current branch at four times the first bias's
current (38 μA of ib_vco at tt).

``python3 -m dectile.deck benches/bias.sp --corner C``:

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
ib_vco_ua              38.00       28.46       51.12
ib_cp_ua               5.02        5.60        4.28
ib_cp_ripple_pct       0.029       0.007       0.127
ib_cp_settle_ns        159         295         91
ring_input_settle_ns   388         606         230
vhold_00_mv            200.0       190.0       210.0
vhold_01_mv            237.5       225.6       249.4
vhold_10_mv            350.0       332.5       367.5
vhold_11_mv            500.0       475.0       525.0
icp_code10_ua          139.2       149.6       121.3
icp_over_c1 (V/μs)     278.3       249.3       303.3
ib_vco_off_ua          0.0004      0.013       0.0002
ib_cp_off_ua           0.00005     0.0021      0.00002
CPU time (s)           539         548         505
=====================  ==========  ==========  ==========

icp_code10_ua depends on the charge pump and icp_over_c1 also on the filter, both as they stood at the time of
the run. ib_cp_settle_ns is the time from the first refck edge to 1 % of the final current, starting from the DC
operating point. ring_input_settle_ns is mostly the time that ib_vco needs to charge the ring's input capacitor
to the diode's voltage, so it is longest at ss, where the current is lowest and the capacitor largest. The run is
1.3 μs longer than before for this figure, which doubles its CPU time.

``python3 -m dectile.deck benches/holdstep.sp --corner C``:

=======================  ==========  ==========  ==========
Figure                   tt          ss          ff
=======================  ==========  ==========  ==========
ib_vco_move_pct          0.00003     0.00007     < 0.00001
ib_cp_move_pct           0.015       0.022       0.064
ib_cp_ripple_before_pct  0.031       0.062       0.127
tref_move_mv             0.0013      0.0008      0.0024
vctrl_start_v            0.500       0.586       0.525
vctrl_end_v              0.2377      0.2285      0.2495
vsearch_v                0.2375      0.2256      0.2494
vctrl_settle_ns          22          35          14
CPU time (s)             115         148         151
=======================  ==========  ==========  ==========

At ss vctrl rose from its start at 0.475 V to 0.586 V in the 500 ns before hold closed, and it settles 2.9 mV
above vsearch. Some 0.1 μA leaks into vctrl at 125 °C from the idle charge pump or the filter's devices. The
step is then larger than at the other corners, and the currents still do not move.

As a check of the bench, the same deck was run once at tt with an earlier bias cell (one ladder for vhold and
the amplifiers, ib_vco from a 100 kΩ, 0.2 pF filter) in place of circuits/bias.sp. The amplifiers' tap then
moved by 89 mV, ib_vco by 3.2 % and ib_cp by 4.4 %.

``python3 benches/ringbias.py --corner C``, with the ring's frequency sensitivity to each node in GHz/V:

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
band                   18          24          16
vctrl_v                0.350       0.3325      0.3675
freq_ghz               4.009       4.088       4.069
sens_gvcf_ghz_per_v    -13.26      -9.66       -17.32
sens_gvc_ghz_per_v     -14.82      -8.13       -17.32
sens_tref_ghz_per_v    8.99        8.05        9.57
sens_vcx_ghz_per_v     -8.91       -7.67       -9.44
sens_vctrl_ghz_per_v   1.130       0.927       1.223
CPU time (s)           190         169         203
=====================  ==========  ==========  ==========

gvc and gvcf should give the same figure, because the probes are static and no current flows in the 5 kΩ
resistor. They differ by 12 % at tt and 19 % at ss. Each run starts the ring's input at the voltage of the
bias's operating point, which ngspice solves only to its default tolerance, and the 40 pF on that input then
holds an error of some tens of microvolts for the whole run, where the first ring's input settled within
picoseconds. The figures are therefore good to about 20 %. A run at ss with that operating point solved to a
relative tolerance of 1e-5 gave -9.656 GHz/V on both probes, but at tt and ff that operating point failed.

``python3 -m dectile.blockfigs --corner C [--temp -40] --only bias_power_up --en-delay D``, on commit c11c591,
schematic, wire 1. The deck is benches/model/bias_start.sp with up = 1: the supply ramps from 0 to vdd in 5 ns
from the operating point of an unpowered tile, refck runs from the start, and en rises D after the end of the
ramp. ib_vco flows into the copy of the ring's input (its 8-fin, 40 nm diode, its 40 pF × cfac and its legs) and
ib_cp into the pump at code 10. Each time is from en crossing half supply. The ring's current is the drain
current of the legs' copy, given as a share of its final value, the mean over the last 80 ns of a record that ends
3.2 μs after en. The CPU time is in minutes.

============  ======  ========  ==========  ==========  ==========  ==========  ==========  =======
corner        D (μs)  to 1 %    at 0.5 μs   at 1.0 μs   at 1.28 μs  at 1.5 μs   at 2.0 μs   CPU
============  ======  ========  ==========  ==========  ==========  ==========  ==========  =======
tt            0.015   1.217     2.8e-05     0.8777      0.9950      0.9994      1.0000      0.87
ss            0.015   1.861     1.7e-04     0.1099      0.6906      0.9184      0.9950      0.83
ff            0.015   0.739     0.1066      0.9999      1.0000      1.0000      1.0000      0.82
ss, -40 °C    0.015   2.026     < 0.00001   < 0.00001   0.0017      0.2833      0.9875      0.87
tt            1.0     0.741     0.7919      0.9996      1.0000      1.0000      1.0000      1.05
ss            1.0     1.215     0.1745      0.9543      0.9936      0.9984      0.9999      1.13
ff            1.0     0.435     0.9978      1.0000      1.0000      1.0000      1.0000      1.09
ss, -40 °C    1.0     1.171     0.0079      0.9515      0.9962      0.9994      1.0000      1.08
tt            1.5     0.740     0.7950      0.9997      1.0000      1.0000      1.0000      1.17
ss            1.5     1.170     0.2221      0.9641      0.9956      0.9991      1.0000      1.18
ff            1.5     0.435     0.9978      1.0000      1.0000      1.0000      1.0000      1.18
ss, -40 °C    1.5     1.091     0.0474      0.9758      0.9984      0.9998      1.0000      1.17
ss            3.0     1.161     0.2331      0.9660      0.9960      0.9993      1.0000      1.48
ss, -40 °C    3.0     1.084     0.0538      0.9772      0.9985      0.9998      1.0000      1.50
============  ======  ========  ==========  ==========  ==========  ==========  ==========  =======

"to 1 %" is the time in μs from en until the ring's current stays within 1 % of its final value; ib_cp settles in
0.12 to 0.34 μs in every run of the table. The band search starts 1.28 μs after en. With en 15 ns after the ramp
the wait covers the ring at tt, with little to spare, and at ff, but at ss the search starts with the ring's
current at 0.69 of its final value, and with ss devices at -40 °C at 0.0017. With en 1.0 μs after the ramp the wait
covers it at every corner run, and from 1.5 μs on the settling is within 1 % of that after 3.0 μs. It stays longer
than from the operating point with en low, the state of a bias whose supply has long been up, from which the model
bench's bias.settle_s is taken: 0.685, 1.010 and 0.414 μs at tt, ss and ff, and 1.044 μs with ss devices at -40 °C
(``python3 -m dectile.blockfigs --corner ss --temp -40 --only bias_start``, same commit). With en 1.5 μs after the
ramp the wait covers the ring 1.73, 1.09 and 2.94 times at tt, ss and ff and 1.17 times with ss devices at -40 °C,
under the 1.25 times of the logic's Timing table at ss and at that crossing (signoff/pending).

The noise that the bias adds to the ring comes from gvcf, which carries the amplifier's, the reference's and the
filter resistor's noise, and from the copy's own device, source resistor and enable switch, which show only in
ib_vco. All of it reaches the ring through the input capacitor, which filters it above about 2 MHz at tt. The
loop model's own bias row does not see that filter (see Ring oscillator, Input filter and the figures). A swept
.noise estimate of the bias's current into the ring, through the filter and the ring's sensitivity at pb, gives
0.15, 0.12 and 0.33 ps at tt, ss and ff against 2.07, 2.67 and 2.12 ps for the ring, that is 0.074, 0.045 and
0.155 of the ring's jitter. Above 10 MHz 0.8 to 0.9 of it comes from the copy's source resistor, channel and
enable switch. These are estimates from simulated sensitivities and device noise, because ngspice devices are
silent in transient.
