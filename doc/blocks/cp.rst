Charge pump
===========

Design
------

The charge pump is a current-steering pump. An up source and a down sink run all the time, and each steering pair
sends its current either to vctrl or to a dummy node that is held at vctrl. The pump therefore never switches a
current on or off, and the source nodes stay put when up and dn change.

The bias current ib (5 μA from the bias block) enters a diode of 10 fins. A code mirror of 1 + code units of two
fins each, the code bits switched in series, gives 1 μA per unit into the pmos reference diode, so the pump current
follows I_cp = (1 + code) × I_unit with I_unit near 13 μA. The up source is 13 times the reference diode. A copy of
the reference, four times its size, feeds the nmos reference, and the main down sink is 26/32 of that, about a
quarter of the up current. A trim sink in parallel makes up the other three quarters.

The main sink takes only a quarter because the two mirrors between the reference and the sink match poorly at the
low current density of the pump's references. Under mismatch the main sink's share of the up current spreads by
about 21 % of itself at code 10 and tt and by about 50 % at code 0 and ff (one sigma), even with 32-fin copies.
These spreads come from operating points of the pump alone over seeds 1 to 30 at codes 0, 10 and 15 and at both
ends of vctrl, a design run outside the benches. With a share near 0.6, as in the earlier design, the main sink
alone exceeded the up current on some dice, the trim ran out of range and the pump's static offset reached +55 ps
(seed 30 of the mismatch bench at tt). With a quarter, the share stays under 0.92 at 3.5 sigma at every code and
corner. The 64-fin trim sink supplied up to 0.9 of the up current at code 15, ss and the low end of vctrl, where
the amplifier's output came down to 0.15 V on the worst seed, the least margin in that run.

The code spans 16 to 1 because one table serves two loops. With realignment on, the PFD sees only (1 - β) of the
ring's error, so that loop needs 3 to 14 times the current that damps the same filter best without realignment.
The normal codes of the icp table lie between 4 and 15 and the acquisition codes between 0 and 2 (doc/model.rst). The unit
is two fins, not one, so that the fixed unit at the bottom of the range matches as well as the code legs.

The trim is set by an amplifier that compares the dummy node with vctrl. The up source and the down sink both
flow into the dummy node whenever up and dn are low, so the dummy settles where the two currents are equal. The
amplifier moves the trim until that point is vctrl itself, which matches up and down at the actual control voltage
over the whole range, with no separate replica. The amplifier drives the trim through a 32-fin lvt pmos and an
8-fin diode so that its output sits near 0.45 V, where its slvt input pair keeps gain at the top of the vctrl range.
The pmos is 40 nm long, because at 125 C the leakage of a short one, mirrored into the trim sink, was more than the
trim that code 0 needs. The amplifier's output and the dummy node each integrate, so the 2 pF on the output sits
behind 8 kohm, which puts a zero under the trim loop's crossover, near 70 MHz at code 10 and tt. Without it the
loop crossed at 105 MHz with 29° of margin at tt and 4° at code 0 and ff. The dummy node carries 4 pF, which sets
that crossover and keeps the steering kicks on the dummy node small, and 100 Mohm ties it to vctrl for the
operating point. With 10 Mohm there the dummy node's lag showed on vctrl as a conductance of 0.1 μS, which the
filter's fit at acquisition picked up. 3 pF on the amplifier's tail holds it still above 10 MHz, so the input on
vctrl no longer follows the dummy side through the tail. With 5 pF and no zero on the output the trim took over
1.6 μs to follow vctrl at ss, and the loop did not settle there (Design failures, Pump trim at ss in the loop
bench).

The amplifier's offset is the distance of the dummy node from vctrl, and every millivolt of it cost about 0.08 ps
of static offset in the earlier design, measured with a threshold shift of ±30 mV on one input device. Its input pair
and its mirror load therefore have 48 fins each, 80 nm long, which gives 6.5 mV at one sigma against about 35 mV
with the earlier 2-fin pair and 1-fin load. The load is rvt, so that its diode sits near the 0.45 V that the
control pmos needs and the amplifier has no systematic offset at code 10, and 40 kohm in the tail gives it a few
microamperes, well above the leakage of the large devices at 125 C.

Note that the amplifier balances the average current into the dummy node. A phase error that lasts makes one
steering pair send its current to vctrl for longer than the other, and the trim then shifts by about that share of
the reference period (1 % for 40 ps). In lock the error is a few picoseconds and the shift is negligible.

The up steering pair is slvt with 32 fins and the down pair lvt with 16 fins. The up pair is wider so that its drop
at the top of the vctrl range leaves the up source saturated at ss. The down pair is lvt because its off side leaks
from vctrl into the sink's node, and at 125 C slvt devices there sank 4 nA at the bottom of the range and up to
60 nA below it, where the trim runs to its end. These gates load up, up_b, dn and
dn_b, and the pump current follows the crossing of each complementary pair, so any skew between up and up_b, or
between dn and dn_b, shows directly as static phase offset.

When cp_en is low, the pmos reference is pulled to vdd, the nmos reference to vss and the trim diode to vss, so
both currents stop and vctrl is left alone. The amplifier tail is opened at the same time, which keeps the trim
setting on its capacitor until the pump is enabled again.

The block has 32 devices.

Ports
-----

=======================  =========  ===================================================================
Port                     Direction  Function
=======================  =========  ===================================================================
up, up_b                 in         steer the up current to vctrl while up is high (pmos pair)
dn, dn_b                 in         steer the down current from vctrl while dn is high (nmos pair)
icp3, icp2, icp1, icp0   in         current code, I_cp = (1 + code) × I_unit
cp_en                    in         low stops both currents and leaves vctrl alone
ib                       in         bias current (5 μA at tt) sourced into a diode to vss
vctrl                    inout      control voltage
vdd, vss                 supply     0.7 V supply and ground
=======================  =========  ===================================================================

Verification
------------

The testbench holds two pumps. Pump a is driven by sources with 15 ps edges through 200 Ω and holds vctrl with
100 pF, and pump b is driven by the real pfd at zero phase error with the same 100 pF load. A 5 μA source stands
in for the bias block in both, so the pump is measured on its own. The bias block drives the pump in the bias
testbench.

The up current is the slope of the charge into vctrl between up pulses of 0.5 ns and 1.5 ns. The difference of
up and down is the slope between overlaps of both, so the switching charge cancels. mismatch_pct is the largest
difference over vctrl = 2/7, 19/56, 1/2 and 5/7 of vdd at code 10, as a share of the up current, and
mismatch_all_codes_pct adds codes 0 and 15 at 2/7, 1/2 and 5/7 of vdd. The static phase offset is the charge per
reference period at zero phase error divided by the code 10 current, and its sign is that of the lead of the
reference over the divider needed for zero net charge. static_phase_offset_sources_ps is the same figure with
40 ps overlaps from sources in place of the pfd, which shows the pump's own share.

The testbench sends the operating point straight to gmin stepping (noopiter) and sets rshunt to 10 GΩ, because plain
iteration reports a singular matrix at some vctrl steps before it recovers. With 1 TΩ every stepping method failed at
ff on a node inside the pfd. The 70 pA that 10 GΩ leaks is far below the smallest pump current. A deck that holds
the pump may need the same options.

Results
-------

Schematic, wire 1, run with ``python3 -m dectile.deck benches/cp.sp --corner C`` on the circuits of commit bc9f60a.

==============================  ==========  ==========  ==========
Figure                          tt          ss          ff
==============================  ==========  ==========  ==========
icp_code0_ua                    13.67       13.99       13.65
icp_code10_ua                   138.5       135.4       140.5
icp_code15_ua                   196.9       187.3       201.6
icp_span                        14.40       13.39       14.77
mismatch_pct (code 10)          0.61        0.65        1.29
mismatch_all_codes_pct          0.67        0.82        1.29
reset_overlap_ps (pfd)          39.6        50.1        32.9
static_phase_offset_ps (pfd)    -0.76       0.45        -0.73
static_phase_offset_sources_ps  0.16        -0.66       0.45
CPU time (s)                    174         160         165
==============================  ==========  ==========  ==========

The currents are taken at vctrl = vdd/2 with an ideal 5 μA for ib. With the real bias the pump follows ib_cp, which
comes from a switched capacitor of the filter's kind, so I_cp/C1 holds over the passive spread. The model scales
these currents by ib_cp/5 μA of the bias testbench (4.99, 5.54 and 4.27 μA at tt, ss and ff) for the fit of the
icp table.

The current per unit falls from 13.2 μA at code 0 to 12.3 μA at code 15 at tt. The icp table is fitted to the
measured currents, so this needs no correction.

The mismatch meets 2 % at code 10 at every corner and stays under 1.3 % at codes 0 and 15 as well. Before the
trim loop was damped the largest difference was 2.4 % at code 0 and ff, at the top of the vctrl range, where the
output conductance of the source and the sink moves the balance. The earlier design gave 5.2 % at ss, code 15 and
the low end of vctrl, where its 12-fin trim sink ran out of headroom. At the top of the range at ss the code 15 up
current falls, because the up source leaves saturation. The icp table uses code 15 only at ss near 4 GHz, where
vctrl locks in the lower half of the range.

The static phase offset with the pfd is -0.76, 0.45 and -0.73 ps at tt, ss and ff, under the 1 ps of the pump's
budget, after the last inverter of up_b in the pfd was made stronger on its rising edge (Phase-frequency
detector, Design). With equal inverters it was -2.3 ps at tt and -2.1 ps at ss, because the pmos pair switches low
on the swing of up_b and the nmos pair high on that of dn. The pump's own offset with 40 ps overlaps from sources
is -0.66 to 0.45 ps. It depends on the trim mirror: with a 2-fin diode and the same trim sink it was -0.8 ps at tt,
with the 8-fin diode +0.5 ps, which suggests that the steering transients couple into the trim sink's gate.

Under mismatch
--------------

The mismatch bench takes the pump's static offset, the sign detector's flip and their difference over seeds 1 to
30 from single comparisons from rest (Mismatch bench, Measurements). The trim search stops where the blanked kicks
cancel the pump's offset less the detector's, so the difference is the figure that sets the kick. Schematic,
wire 1, ``python3 benches/mismatch.py --corner C --workers 2`` on the circuits of commit bc9f60a:

=========================  ========  ========  ========  ===============
figure                     tt        ss        ff        budget
=========================  ========  ========  ========  ===============
pump_offset_mean_ps        0.52      1.78      -0.35
pump_offset_sigma_ps       1.23      1.66      1.04
pump_offset_3sigma_ps      4.19      6.76      3.46
sign_offset_mean_ps        0.02      0.23      -0.11
sign_offset_sigma_ps       1.01      1.35      0.72
sign_offset_3sigma_ps      3.03      4.27      2.27      under 2
offset_diff_mean_ps        0.50      1.55      -0.24
offset_diff_sigma_ps       1.15      1.48      0.87
offset_diff_3sigma_ps      3.96      6.00      2.85      at most 8
nominal_pump_offset_ps     -0.52     0.89      -0.43
nominal_sign_offset_ps     -0.23     -0.05     -0.23
pump_probe_moves           0         0         0
cpu_min                    3.24      4.04      3.87      8
=========================  ========  ========  ========  ===============

With four blanked pulses the difference leaves 1.0, 1.5 and 0.7 ps of kick at three sigma, under the 2 ps that the
trim search allows. cpu_min includes the dice at the end of the bench. Before the trim loop was damped the same
bench gave a difference of 4.53, 6.76 and 3.77 ps at three sigma. The earlier design gave a difference of 39.5 ps
at tt (mean 3.1, sigma 12.1, with seed 30 measured between bracketing probes), a detector offset of 5.85, 8.50 and
9.87 ps and a pump spread of 9.41, 7.19 and 11.88 ps (one sigma) at tt, ss and ff.

The pump's mean under mismatch lies 0.9 to 1 ps above its nominal offset at tt and ss. Its nominal offset in these
single comparisons from rest is 0.89 ps at ss, against 0.45 ps in this testbench, where the pump runs at the
reference period. The detector's offset misses its 2 ps at every corner, by 0.27 ps at ff. Its spread now comes mostly from
the pfd's set paths and output stages, and the share of the set paths, which the pump sees as well, cancels in the
difference.

Seed 30 put the earlier pump at +36.65 ps at tt, read from a line through two probes 5 ps either side of the
nominal offset. Measured between probes that bracket it, its offset was +54.9 ps. It was real: the main sink of
that seed alone exceeded the up source, the amplifier's output sat at the supply and the trim was off. Over the 30
seeds the earlier pump spread by 9.4 ps (one sigma, tt). Runs with the threshold offsets of one group of devices
at a time traced 3.5 ps of the spread of the difference to the amplifier (its 2-fin pair and 1-fin load), 4.4 ps to
the pfd's two reset devices, 1.1 ps to the pfd's output stages and about 0.5 ps each to the steering pairs, the
sign detector and the current sources, and the rest to the trim running out of range on seed 30. These were design
runs of the decide deck at tt, outside the bench.
