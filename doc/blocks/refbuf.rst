Reference buffer (refbuf)
=========================

Design
------

The reference buffer takes the reference from the die's spine and gives three copies of its rising edge: ref_pg for
the pulse generator and the bias switches, ref_ra for the realignment switch, and ref_pfd for the PFD and the sign
detector. An slvt input inverter with 2 fins a side keeps the load on the spine small. ref_pg is that inverter's
output inverted once more.

ref_ra comes later than ref_pg, so that the pulse generator's window opens 20 to 30 ps before the ref_ra edge. The
delay between them is an ideal resistor (35.8 kohm) that charges an ideal capacitor (1.1 fF) and the gates of an
8-fin inverter, followed by a predriver and a 12-fin driver. The capacitor part of this ramp scales with rfac times
cfac and the gate part with rfac alone, and the mix is chosen so that the delay spreads over the corners about as
much as the opening path of the pulse generator, plus the lead. A chain of plain gates spreads too little against
that path (a trial with an inverter chain moved the lead by 13 ps between ss and ff). ref_ra must stay stiff while
the switch connects it to the ring node, so its driver is large and its edge stays under 15 ps.

ref_pfd is taken from ref_ra through a replica of the divider path, so that the ring edge at ra and the reference
edge at ref_ra meet when div and ref_pfd meet at the PFD. The replica copies these stages device by device, with
the same loads:

* the vco tap buffer (ra to tap), loaded by a copy of the outbuf input inverter and by the trim copy,
* the trim with its code held at 64 (trim6 high, the other bits low), its decode gates included,
* the clock gates of the divider counter, lumped into one inverter of the same fins (7 pmos and 8 nmos, rvt),
* the divider output gate (clock inverter and nor) with its enable held on (xb low).

The replica makes the skew between the two paths independent of the ratio N, because neither path contains a stage
whose delay depends on the ring period. It costs 84 of the block's 94 devices, 70 of them in the trim copy, which
is over the budget of 40 for the block. The remaining skew (a few ps) is removed by the trim.

Ports
-----

=========  =========  ==============================================================
port       direction  function
=========  =========  ==============================================================
refin      in         250 MHz reference from the spine
ref_pfd    out        reference edge for the PFD and the sign detector, after the replica
ref_pg     out        early reference edge for pulsegen and the bias switched capacitor
ref_ra     out        realignment edge, in phase with refin, edges under 15 ps
vdd, vss   supply
=========  =========  ==============================================================

Results
-------

The path skew testbench (benches/refbuf.py with the deck benches/refbuf.sp) drives refin from a 250 MHz source with
15 ps edges through 200 ohm and runs the real vco with the trim at code 64, the divider, the PFD and the sign
detector, so both paths end at their real loads. Realignment is off (ra_en low). ib_vco comes from the bias block,
started from its own operating point, which also loads ref_pg with its switched capacitor. A resistor from the
supply would take microseconds to charge the 40 pF on the ring's input. vctrl comes from a source at half supply
through 4 kohm × rfac. The band for each ratio is found by the same binary search as in the realignment bench, with
the bias block in that deck as well. replica is t(ref_pfd) - t(ref_ra) and divider_path is t(div) - t(ra), each from
rising edges at half supply and averaged over the edges after 2 ns. The skew is divider_path minus replica.

Each column is one run of ``python3 benches/refbuf.py --corner CORNER`` on the schematic at wire 1, with the ring of
four times the first ring's current (see Ring oscillator). The reference buffer itself is unchanged. The tap buffer
and the realignment switch are also unchanged, so the replica still matches the tap buffer device by device. These
runs were made with the earlier six-bit trim, at code 32 in the divider path and in the replica.

======================  ======  ======  ======
figure                  tt      ss      ff
======================  ======  ======  ======
ring_n16_ghz            3.89    4.00    3.94
replica_n16_ps          133.60  161.90  117.29
divider_path_n16_ps     130.75  158.07  114.98
skew_n16_ps             -2.85   -3.84   -2.31
ring_n8_ghz             1.88    1.91    1.87
replica_n8_ps           133.60  161.90  117.29
divider_path_n8_ps      130.93  158.51  115.06
skew_n8_ps              -2.66   -3.39   -2.23
skew_spread_ps          -0.18   -0.44   -0.07
======================  ======  ======  ======

skew_spread_ps is skew_n16_ps minus skew_n8_ps, the part of the skew that a single trim code cannot remove for both
ratios. It stays under 0.5 ps at every corner, inside the ±2.5 ps of the row replica_skew_spread (one step of the
six-bit trim). The skew itself moved by 0.2 to 0.8 ps against the first ring, which the trim absorbs. The bench
prints its CPU time as cpu_min, 7.8 minutes at ff in this run. The runs at tt and ss predate that line, and their
ngspice logs give 2.3 and 2.2 minutes of analysis time against 2.5 at ff. The ref_pg and ref_ra timing is reported
with the pulse generator.
