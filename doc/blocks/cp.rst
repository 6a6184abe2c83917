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
the reference feeds the nmos reference, and the main down sink is 7.75 times that, which leaves it short of the up
current at every vctrl and corner. A trim sink in parallel makes up the difference.

The code spans 16 to 1 because one table serves two loops. With realignment on, the PFD sees only (1 - β) of the
ring's error, so that loop needs 3 to 14 times the current that damps the same filter best without realignment.
The normal codes of the icp table lie between 4 and 15 and the acquisition codes between 0 and 2 (doc/model.rst). The unit
is two fins, not one, so that the fixed unit at the bottom of the range matches as well as the code legs.

The trim is set by a small amplifier that compares the dummy node with vctrl. The up source and the down sink both
flow into the dummy node whenever up and dn are low, so the dummy settles where the two currents are equal. The
amplifier moves the trim until that point is vctrl itself, which matches up and down at the actual control voltage
over the whole range, with no separate replica. The amplifier drives the trim through a pmos and a diode so that
its output sits near 0.45 V, where its slvt input pair keeps gain at the top of the vctrl range. The dummy node
carries 0.2 pF, and 2 pF on the amplifier output makes its pole dominant. With 5 pF the trim took over 1.6 μs
to follow vctrl at ss, and the loop did not settle there (Design failures, Pump trim at ss in the loop bench).

Note that the amplifier balances the average current into the dummy node. A phase error that lasts makes one
steering pair send its current to vctrl for longer than the other, and the trim then shifts by about that share of
the reference period (1 % for 40 ps). In lock the error is a few picoseconds and the shift is negligible.

The steering switches are slvt devices, 32 fins in the up pair and 16 in the down pair. The up pair is wider so
that its drop at the top of the vctrl range leaves the up source saturated at ss. These gates load up, up_b, dn and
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

Schematic, wire 1, run with ``python3 -m dectile.deck benches/cp.sp --corner C``.

==============================  ==========  ==========  ==========
Figure                          tt          ss          ff
==============================  ==========  ==========  ==========
icp_code0_ua                    13.22       13.61       13.10
icp_code10_ua                   137.6       134.7       139.6
icp_code15_ua                   196.4       186.9       201.2
icp_span                        14.86       13.74       15.36
mismatch_pct (code 10)          0.28        1.42        0.43
mismatch_all_codes_pct          0.51        5.24        0.62
reset_overlap_ps (pfd)          41.8        51.2        33.4
static_phase_offset_ps (pfd)    -3.23       -3.23       -2.72
static_phase_offset_sources_ps  -0.08       -0.79       -0.06
CPU time (s)                    222         241         233
==============================  ==========  ==========  ==========

The currents are taken at vctrl = vdd/2 with an ideal 5 μA for ib. With the real bias the pump follows ib_cp, which
comes from a switched capacitor of the filter's kind, so I_cp/C1 holds over the passive spread. The model scales
these currents by ib_cp/5 μA of the bias testbench (4.99, 5.54 and 4.27 μA at tt, ss and ff) for the fit of the
icp table.

The current per unit falls from 13.2 μA at code 0 to 12.3 μA at code 15 at tt. The icp table is fitted to the
measured currents, so this needs no correction.

The mismatch meets 2 % at code 10 at every corner, and the dummy-node amplifier holds the balance at code 0 as
well (0.62 % at most). At ss the worst case over codes is 5.2 % at code 15 with vctrl at the low limit, where the
trim sink runs out of headroom (the sink node is near 0.1 V). At the top of the range at ss the code 15 up current
falls to 146 μA, because the up source leaves saturation. The icp table uses code 15 only at ss near 4 GHz, where
vctrl locks in the lower half of the range.

The pump's own offset with 40 ps overlaps from sources is under 1 ps at every corner. With the pfd the offset is
2.7 to 3.2 ps, because the pfd's complementary outputs reach the steering pairs with unequal skew. The pump with its
former code mirror (4 + code units of 10.7 μA) gives -3.22 ps at tt in the same testbench and ngspice, so the new
mirror does not move the offset. The 1 ps target is missed with the present pfd, and the remedy lies in
matching the skews of its output stage.
