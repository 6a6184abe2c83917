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
* the trim with its code held at 32 (trim5 high, the other bits low),
* the clock gates of the divider counter, lumped into one inverter of the same fins (7 pmos and 8 nmos, rvt),
* the divider output gate (clock inverter and nor) with its enable held on (xb low).

The replica makes the skew between the two paths independent of the ratio N, because neither path contains a stage
whose delay depends on the ring period. It costs 44 of the block's 54 devices, which is over the budget of 40 for
the block. The remaining skew (a few ps) is removed by the trim.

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
15 ps edges through 200 ohm and runs the real vco with the trim at code 32, the divider, the PFD and the sign
detector, so both paths end at their real loads. Realignment is off (ra_en low). ib_vco comes from the supply
through 40 kohm and vctrl from a source at half supply through 4 kohm, both scaled by rfac. The band for each
ratio is found by the same binary search as in the realignment bench. replica is t(ref_pfd) - t(ref_ra) and
divider_path is t(div) - t(ra), each from rising edges at half supply and averaged over the edges after 2 ns. The
skew is divider_path minus replica. Each column is the refbuf bench of one ``signoff run signoff/dectile.toml`` (the same script as
``python3 benches/refbuf.py --corner CORNER``), on the schematic with wire loads as estimated.

======================  ======  ======  ======
figure                  tt      ss      ff
======================  ======  ======  ======
ring_n16_ghz            3.92    3.96    3.90
replica_n16_ps          133.60  161.90  117.29
divider_path_n16_ps     130.22  157.28  114.60
skew_n16_ps             -3.37   -4.62   -2.69
ring_n8_ghz             1.90    2.00    1.91
replica_n8_ps           133.60  161.90  117.29
divider_path_n8_ps      130.51  157.82  114.73
skew_n8_ps              -3.09   -4.08   -2.56
skew_spread_ps          -0.29   -0.54   -0.13
======================  ======  ======  ======

skew_spread_ps is skew_n16_ps minus skew_n8_ps, the part of the skew that a single trim code cannot remove for
both ratios. It stays under 0.6 ps at every corner, inside the ±2.5 ps of the row replica_skew_spread (one trim step). The ref_pg and ref_ra timing is reported with the pulse
generator.
