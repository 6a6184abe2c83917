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

beta is the least-squares slope of the edge shift against the error over placements of -5, 0 and +5 ps, where the
locked loop works (errors near 1 ps). The shift at zero is the switch's own charge kick. The shift grows more slowly
than the error beyond about 10 ps, so the slope between +20 and -20 ps (beta_20, given for the record) is well
below beta and does not describe the loop.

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

Testbench
---------

The testbench (benches/realign.py with the deck benches/realign.sp) runs the real vco with refbuf, pulsegen, the
switch and the bias block. The bias starts from its own operating point and takes ref_pg as its clock. vctrl comes
from a source through 4 kΩ × rfac. tap carries the trim at code 32 and the outbuf with its 20 fF root. For each
target the band is found by a binary search for the highest band at or below the target with vctrl at mid supply. A
free run then gives the ring's ra rising edges, and the reference is moved so that its ref_ra edge lands +20, +10,
+5, 0, -5, -10 and -20 ps from a ring edge (positive when the reference comes after the ring edge, that is, when the
ring edge is early). Each placement is run with ra_en low and high, and the shift is the mean difference of the ring
edges two to four periods after the pulse (positive when the ring edge moves later). window_open_ps and
window_close_ps are the pulse crossings at half supply relative to the ref_ra edge in the run at 0 ps.

The bench fails when the runs with ra_en low and high differ by more than 0.05 ps before the pulse, when the later
ring edges disagree by more than a tenth of the shift plus 0.3 ps, when a placement misses by more than 0.5 ps, or
when no pulse holds the ref_ra edge. It runs at most four ngspice processes at once (``--workers``, 2 by default),
each on one thread, and prints its CPU time as cpu_min.

The loop model's beta comes from the same code (dectile/ringfigs.py) at the band and vctrl that the ring's own
figures give for 4 GHz and 2 GHz, with the placements at -5, 0 and +5 ps only. There the free run serves as the run
with ra_en low for every placement that agrees with it before the pulse within 0.05 ps, and any other placement gets
its own run.

Results
-------

Each column is one run of ``python3 benches/realign.py --corner CORNER --workers 2`` on the schematic at wire 1.
The budget column holds the switch's budget from the Blocks table of the architecture, at 2 and 4 GHz and every corner.

============================  =======  =======  =======  ===========
figure                        tt       ss       ff       budget
============================  =======  =======  =======  ===========
ring_4ghz (GHz)               3.91     3.92     3.94
band_4ghz                     19       23       17
shift_ps_for_plus20           11.81    14.22    7.72
shift_ps_for_plus10           6.95     7.30     6.04
shift_ps_for_plus5            3.78     3.76     3.61
kick_ps_at_zero               0.35     0.32     0.32
shift_ps_for_minus5           -2.64    -2.68    -2.59
shift_ps_for_minus10          -4.77    -4.93    -4.67
shift_ps_for_minus20          -7.33    -7.86    -6.91
beta_4ghz                     0.641    0.643    0.620    0.5 to 0.75
beta_20_4ghz                  0.478    0.552    0.366
window_open_ps                -31.4    -31.1    -29.2
window_close_ps               30.2     33.2     30.1
ring_2ghz (GHz)               1.99     1.95     1.98
band_2ghz                     3        4        2
shift_ps_for_plus20_2ghz      11.91    14.61    7.79
shift_ps_for_plus10_2ghz      7.33     7.86     6.46
shift_ps_for_plus5_2ghz       4.18     4.29     4.07
kick_ps_at_zero_2ghz          0.53     0.71     0.81
shift_ps_for_minus5_2ghz      -2.80    -2.69    -2.63
shift_ps_for_minus10_2ghz     -5.80    -5.75    -5.69
shift_ps_for_minus20_2ghz     -10.60   -10.82   -10.29
beta_2ghz                     0.693    0.698    0.670    0.5 to 0.75
beta_20_2ghz                  0.563    0.636    0.452
window_open_ps_2ghz           -31.4    -31.1    -29.2
window_close_ps_2ghz          30.2     33.2     30.1
cpu_min                       12.6     16.9     14.1
============================  =======  =======  =======  ===========

beta lies between 0.62 and 0.70 at both targets and every corner, inside its budget, and is about 0.05 higher near
2 GHz than near 4 GHz. Beyond 10 ps the shift falls well short of proportional. The late side flattens at every
corner and at ff the early side does too (7.7 ps for an error of 20 ps), so beta_20 runs from 0.37 (ff, near 4 GHz)
to 0.64 (ss, near 2 GHz). The kick at zero is about 0.3 ps near 4 GHz and 0.5 to 0.8 ps near 2 GHz. Each run takes
13 to 17 CPU minutes, most of it in the 28 placement runs, because every run starts the ring from rest 2.6 ns before
the pulse at a 1 ps step.
