Realignment switch (raswitch)
=============================

Design
------

The realignment switch is a balanced transmission gate from ref_ra to the ring node ra, the output of the vco's
second fixed stage. Its nmos (3 fins, lvt) takes pulse and its pmos (4 fins, slvt) takes pulse_b. The window from
the pulse generator is centred on the ref_ra rising edge and is about 30 ps wide on each side, so a ring edge up
to 20 ps early or late, together with its own transition, falls inside it.

While the window is open, ra is driven both by the fixed stage and by ref_ra through the switch. Each side of the
switch is a little weaker than the fixed stage, so ra settles part way between the two drivers and the ring edge
moves by part of the error in either direction. An early ring edge is slowed by the nmos, which pulls ra towards
the still low ref_ra against the stage's pmos. A late ring edge is advanced by the pmos, which pulls ra towards
the high ref_ra against the stage's nmos. No dummies are used, because the residual charge kick is a fixed offset
that the path trim removes with the skew.

The two sides are set separately. On the late side ref_ra itself sags to about 0.6 V under the stage's nmos, so a
larger pmos adds little shift and the late slope stays near 0.5 over the corners. The early side depends on how
far below the next stage's threshold ra is held, which is steep in the nmos strength. An lvt nmos is used because
its strength against the stage's slvt pmos moves less over the corners than that of an slvt nmos, with which
early edges at ff were hardly moved.

beta is the slope of the edge shift between errors of +20 ps and -20 ps, which also removes the fixed kick of the
switch. beta_early and beta_late are the shift less the kick over the error at +10 ps and -10 ps. The shift grows
more slowly than the error beyond about 10 ps, most on the early side, so beta_early at 10 ps is above beta.

Ports
-----

=========  =========  ===============================================
port       direction  function
=========  =========  ===============================================
ref_ra     in         realignment edge from refbuf
ra         inout      ring node, output of the vco second fixed stage
pulse      in         window, gate of the nmos
pulse_b    in         window complement, gate of the pmos
vdd, vss   supply
=========  =========  ===============================================

Results
-------

The testbench (benches/realign.py with the deck benches/realign.sp) runs the real vco with refbuf, pulsegen and the
switch. ib_vco comes from the supply through 40 kohm (scaled by rfac) and vctrl from a source at half supply
through 4 kohm (scaled by rfac), not from the bias block. tap carries the trim at code 32 and the outbuf with its
20 fF root. For each target the band is found by a binary search for the highest band at or below the target. A
free run then gives the ring's ra rising edges, and the reference is moved so that its ref_ra edge lands +20, +10,
+5, 0, -5, -10 and -20 ps from a ring edge (positive when the reference comes after the ring edge, that is, when the
ring edge is early). Each placement is run with ra_en low and high, and the shift is the mean difference of the
ring edges two to four periods after the pulse. window_open_ps and window_close_ps are the pulse crossings at half
supply relative to the ref_ra edge in the run at 0 ps. The testbench runs at most four ngspice processes at once
(``--workers``), each on one thread. Each column is one run of ``python3 benches/realign.py --corner CORNER`` on
the schematic with wire loads as estimated, which takes about 10 to 14 minutes of CPU time.

============================  ======  ======  ======  ==========
figure                        tt      ss      ff      limit
============================  ======  ======  ======  ==========
ring_4ghz (GHz)               3.92    3.96    3.90
band_4ghz                     23      27      20
shift_ps_for_plus20           11.76   14.19   7.67
shift_ps_for_plus10           6.94    7.29    6.04
shift_ps_for_plus5            3.76    3.74    3.63
kick_ps_at_zero               0.34    0.31    0.31
shift_ps_for_minus5           -2.64   -2.68   -2.59
shift_ps_for_minus10          -4.77   -4.93   -4.68
shift_ps_for_minus20          -7.34   -7.82   -6.96
beta_4ghz                     0.477   0.550   0.366   0.4 to 0.6
beta_early_4ghz               0.659   0.698   0.571
beta_late_4ghz                0.511   0.523   0.499
window_open_ps                -30.8   -30.5   -28.5
window_close_ps               30.7    33.7    30.8
ring_2ghz (GHz)               1.90    2.00    1.91
band_2ghz                     4       6       3
shift_ps_for_plus20_2ghz      11.99   14.57   7.62
shift_ps_for_plus10_2ghz      7.43    7.83    6.31
shift_ps_for_plus5_2ghz       4.26    4.23    4.02
kick_ps_at_zero_2ghz          0.75    0.68    0.62
shift_ps_for_minus5_2ghz      -2.77   -2.69   -2.83
shift_ps_for_minus10_2ghz     -5.88   -5.73   -5.91
shift_ps_for_minus20_2ghz     -10.83  -10.73  -10.73
beta_2ghz                     0.571   0.632   0.459   0.4 to 0.6
beta_early_2ghz               0.666   0.715   0.571
beta_late_2ghz                0.664   0.640   0.651
window_open_ps_2ghz           -30.8   -30.6   -28.6
window_close_ps_2ghz          30.7    33.7    30.8
============================  ======  ======  ======  ==========

kick_ps_at_zero is the shift with the reference edge on the ring edge, which is the switch's own charge kick. The
bench fails when the runs with ra_en low and high differ before the pulse, when the later ring edges disagree by
more than a tenth of the shift plus 0.3 ps, when a placement misses by more than 0.5 ps, or when no pulse holds
the ref_ra edge.

beta is outside its limit at ff near 4 GHz (0.366) and at ss near 2 GHz (0.632). At ff the early shift flattens
beyond 10 ps (7.7 ps at +20 ps), because ra is held only a little below the next stage's threshold. beta rises by
about 0.1 from 4 GHz to 2 GHz at every corner, and the corner spread of the early side is about as large again, so
the two do not fit in the 0.4 to 0.6 range together with this switch. The late side is proportional within 0.50
to 0.52 at 4 GHz over all corners.
