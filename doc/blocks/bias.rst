Bias
====

Design
------

The bias block gives the ring its reference current ib_vco, the charge pump its reference current ib_cp, and the
hold voltage vhold for the loop filter. It has 32 devices.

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

Ring current
~~~~~~~~~~~~

An amplifier with an slvt pmos input pair holds the middle tap across a resistor of 35 kΩ × rfac through a pmos of
4 fins, and an equal pmos sources ib_vco into the ring's input diode. ib_vco is 10 μA at tt and follows
vdd / rfac, from about 0.8 to 1.3 times that over the corners, which the ring's bands absorb. The reference drain
sits at the middle tap, close to the voltage of the ring's input diode, so the copy error is small.

Charge pump current
~~~~~~~~~~~~~~~~~~~

ib_cp is drawn by a switched capacitor C_s of 57.8 fF × cfac, of the same kind as the filter's C1. While refck is
low a pmos switch charges C_s from node sca, and while refck is high an nmos switch empties it. A second amplifier
holds sca at the middle tap through a pmos of 2 fins, so the average current is C_s × vdd/2 × f_ref, 5 μA at tt.
An equal pmos sources ib_cp into the charge pump. Because I_cp follows C_s, the ratio I_cp / C1 depends only on vdd
and the reference frequency and not on the passive spread (the design review, R6).

Both switches take refck directly. The pmos passes only while refck is below about 0.2 V and the nmos only above
about 0.3 V, so the two never conduct together and no non-overlapping clock is needed. sca carries 0.25 pF, the
amplifier output 1 pF, and a 100 kΩ, 0.2 pF filter sits before the output pmos. The ripple at 250 MHz on ib_cp
stays well under 0.1 %.

Start-up
~~~~~~~~

At the DC operating point the switched capacitor carries no current, so ib_cp starts at zero and builds up once
refck runs. The settling time to 1 % is given in the results. A deck that must start with the loop in lock either
runs that long first or presets xbias.gcp, xbias.gcpf and xbias.sca with .ic to their settled values.

Enable
~~~~~~

en low pulls the gates of both output pmos devices to vdd, so ib_vco and ib_cp stop. The amplifiers and the
ladder keep running, so the currents return with the time constant of the output filters (20 ns) when en rises.

Ports
-----

========  =========  ==============================================================
Port      Direction  Function
========  =========  ==============================================================
refck     in         250 MHz reference (ref_pg) that clocks the switched capacitor
en        in         low turns ib_vco and ib_cp off
vsel1     in         hold voltage select, MSB
vsel0     in         hold voltage select, LSB
ib_vco    out        10 μA at tt, sourced into the ring's input diode
ib_cp     out        5 μA at tt, sourced into the charge pump's input diode
vhold     out        hold voltage for the loop filter
vdd, vss  supply     0.7 V supply and ground
========  =========  ==============================================================

Verification
------------

The testbench clocks refck with a 250 MHz pulse with 15 ps edges through 200 Ω. ib_vco flows into a copy of the
ring's input (its diode and the gate load of its legs). ib_cp flows into the real charge pump at code 10, whose up
current is held on into a vctrl of vdd/2, and vhold is loaded by the real loop filter with its hold switch open.
vsel steps through 00, 01, 10 and 11 at 300 ns intervals and en falls at 1.3 μs. The currents are averaged from
1.2 to 1.3 μs, the ripple is peak to peak over the same window, and icp_over_c1 is the pump's code 10 current over
1.5 pF × cfac.

Results
-------

Schematic, wire 1, run with ``python3 -m dectile.deck benches/bias.sp --corner C``.

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
ib_vco_ua              9.95        7.87        13.10
ib_cp_ua               4.99        5.54        4.27
ib_cp_ripple_pct       0.029       0.007       0.127
ib_cp_settle_ns        159         295         91
vhold_00_mv            200.0       190.0       210.0
vhold_01_mv            237.5       225.6       249.4
vhold_10_mv            350.0       332.5       367.5
vhold_11_mv            500.0       475.0       525.0
icp_code10_ua          146.1       155.6       127.7
icp_over_c1 (V/μs)     97.4        86.4        106.4
ib_vco_off_ua          0.0001      0.004       0.00005
ib_cp_off_ua           0.00007     0.002       0.00004
=====================  ==========  ==========  ==========

icp_over_c1 spans 1.23 to 1, where a resistor-defined ib_cp would give 2.25 to 1 from the passives alone. Of the
remaining spread, ±5 % is the supply, because the reference voltage is a fixed share of vdd, and the rest, up to
4 %, comes from the copy ratios of the mirrors at the temperature extremes. The ripple is peak to peak at 250 MHz.
ib_cp_settle_ns is the time from the first refck edge to 1 % of the final current, starting from the DC operating
point.
