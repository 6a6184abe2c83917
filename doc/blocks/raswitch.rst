Realignment switch (raswitch)
=============================

Design
------

The realignment switch is a transmission gate from ref_ra to the ring node ra, the output of the vco's second fixed
stage. Its nmos (14 fins, sram threshold) takes pulse and its pmos (1 fin, rvt, twice minimum length) takes
pulse_b. No dummies are used, because the residual charge kick is a fixed offset that the path trim removes with
the skew.

The switch acts on a ring edge in two different ways. When the ring edge comes early, the nmos holds ra near the
low ref_ra against the fixed stage's pmos until the reference edge arrives, so the early edge is pulled nearly all
the way to the reference. When the ring edge comes late, the switch pulls ra up against the fixed stage's nmos only
until the window closes, which moves the edge by a small part of the error. The nmos is therefore large and of a
high threshold, so that it holds ra at every corner but pulls up weakly, and the window closes 15 to 17 ps after
the ref_ra edge. beta is taken as the slope of the edge shift between errors of +20 ps and -20 ps, which also
removes the fixed kick of the switch. Note that beta near 0.5 comes from two very unequal sides (nearly 1 for early
edges, under 0.2 for late ones), so the shift is not proportional to the error. A loop model should take the two
shifts as measured rather than as a single linear beta.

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
free run then gives the ring's ra rising edges, and the reference is moved so that its ref_ra edge lands +20 ps,
-20 ps and 0 ps from a ring edge (positive when the reference comes after the ring edge). Each placement is run with
ra_en low and high. The shift is the mean difference of the ring edges two to four periods after the pulse, and
beta_4ghz and beta_2ghz are (shift_ps_for_plus20 - shift_ps_for_minus20) / 40 ps. Each column is one run of
``python3 benches/realign.py --corner CORNER`` on the schematic with wire loads as estimated.

============================  ======  ======  ======  ==========
figure                        tt      ss      ff      limit
============================  ======  ======  ======  ==========
ring_4ghz (GHz)               3.91    3.95    3.89
band_4ghz                     23      27      20
shift_ps_for_plus20           19.79   18.73   20.39
shift_ps_for_minus20          -0.80   -1.64   -1.33
kick_ps_at_zero               0.58    0.60    0.55
beta_4ghz                     0.515   0.509   0.543   0.4 to 0.6
ring_2ghz (GHz)               1.89    2.00    1.91
band_2ghz                     4       6       3
shift_ps_for_plus20_2ghz      20.23   19.04   20.75
shift_ps_for_minus20_2ghz     -2.05   -3.35   -2.59
kick_ps_at_zero_2ghz          0.87    0.92    0.77
beta_2ghz                     0.557   0.560   0.583   0.4 to 0.6
============================  ======  ======  ======  ==========

kick_ps_at_zero is the shift with the reference edge on the ring edge, which is the switch's own charge kick. The
bench fails when the runs with ra_en low and high differ before the pulse, when the later ring edges disagree by
more than a tenth of the shift plus 0.3 ps, or when a placement misses by more than 0.5 ps.
