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
from a source through 4 kΩ × rfac. tap carries the trim at code 64 and the outbuf with its 20 fF root. For each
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
figures give for 4 GHz and 2 GHz, with the placements at -5, 0 and +5 ps only. realign.beta_wire2 takes the
placements at -5 and +5 ps alone, because with both sharing the free run the least-squares slope is the same with
or without the one at 0 ps. The free run serves as the run with ra_en low for every placement that agrees with it
before the pulse within 0.05 ps, and any other placement gets its own run. Near 2 GHz the ring edge nearest the
reference lies about 160 ps from it at every corner, so each placement moves the whole reference by that much. At
tt and ff the ring edges before the pulse then differ from the free run's by up to 0.1 ps, and all three
placements take runs of their own.

Every run starts the ring from rest, and the reference falls 2 ns before its realigning edge at 2.6 ns, which is
the low phase of the 250 MHz reference. The ring itself settles within its first period. A start from a running
state (a free run of 1 ns, its node voltages pinned with .ic, and the reference edge put on a ring edge) cut the
runs near 4 GHz at tt from 118 to 73 CPU seconds with beta within 0.0003. It needs a low phase of the reference
shorter than 2 ns, and beta near 2 GHz moved by +0.0067 with 0.6 ns and by +0.0018 with 1.2 ns, so the model's
runs keep the 2 ns low phase and the start from rest.

Results
-------

Each column is one run of ``python3 benches/realign.py --corner CORNER --workers 2`` on the schematic at wire 1, with
the ring of four times the first ring's current (see Ring oscillator). The switch, f2 and the tap buffer are as in the
first ring, and f3 on ra has 10 fins where it had 4. The budget column holds the switch's budget from the Blocks table
of the architecture, at 2 and 4 GHz and every corner. The runs were made with the earlier six-bit trim at its mid
code 32 on tap.

============================  =======  =======  =======  ===========
figure                        tt       ss       ff       budget
============================  =======  =======  =======  ===========
ring_4ghz (GHz)               3.89     4.00     3.94
band_4ghz                     17       23       15
shift_ps_for_plus20           13.34    14.85    10.70
shift_ps_for_plus10           7.34     7.48     7.02
shift_ps_for_plus5            3.89     3.79     3.87
kick_ps_at_zero               0.30     0.26     0.31
shift_ps_for_minus5           -2.74    -2.79    -2.72
shift_ps_for_minus10          -4.67    -5.00    -4.42
shift_ps_for_minus20          -6.65    -7.49    -6.25
beta_4ghz                     0.663    0.660    0.658    0.5 to 0.75
beta_20_4ghz                  0.500    0.558    0.424
window_open_ps                -31.4    -31.0    -29.2
window_close_ps               30.2     33.2     30.2
ring_2ghz (GHz)               1.88     1.91     1.87
band_2ghz                     1        3        0
shift_ps_for_plus20_2ghz      13.44    15.11    10.29
shift_ps_for_plus10_2ghz      7.86     8.04     7.47
shift_ps_for_plus5_2ghz       4.29     4.32     4.31
kick_ps_at_zero_2ghz          0.61     0.67     0.53
shift_ps_for_minus5_2ghz      -2.73    -2.66    -2.79
shift_ps_for_minus10_2ghz     -5.13    -5.39    -4.89
shift_ps_for_minus20_2ghz     -8.18    -9.25    -7.49
beta_2ghz                     0.702    0.699    0.710    0.5 to 0.75
beta_20_2ghz                  0.541    0.609    0.445
window_open_ps_2ghz           -31.3    -31.0    -29.2
window_close_ps_2ghz          30.2     33.2     30.2
cpu_min                       13.3     14.3     15.6
============================  =======  =======  =======  ===========

beta lies between 0.658 and 0.710 at both targets and every corner, inside its budget, and is about 0.04 higher near
2 GHz than near 4 GHz. The heavier f3 on ra raised beta near 4 GHz by 0.02 at tt and ss and by 0.04 at ff against the
first ring, mostly on the early side at ff (10.7 ps for an error of 20 ps, against 7.7 ps). Beyond 10 ps the shift still
falls well short of proportional, so beta_20 runs from 0.42 (ff, near 4 GHz) to 0.61 (ss, near 2 GHz). The kick at
zero is about 0.3 ps near 4 GHz and 0.5 to 0.7 ps near 2 GHz. Each run takes 13 to 16 CPU minutes, most of it in the
28 placement runs, because every run starts the ring from rest 2.6 ns before the pulse at a 1 ps step.
