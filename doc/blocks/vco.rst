Ring oscillator
===============

Design
------

The vco is a seven-stage ring of 42 transistors. Four current-starved stages (s1 to s4)
are followed by three fixed inverters (f1 to f3). Node ra is the output of f2, where the
realignment switch pulls the ring edge. A buffer of two inverters from ra gives tap, which
drives the trim and the outbuf. Only fixed stages lie between ra and tap, so their delay
does not move with the band or with N.

The frequency is set by the current of the starving devices. The bias sources ib_vco
(10 uA at tt) into an 8-fin nmos diode. Five binary-weighted mirror legs of 2 to 32 fins,
each with a series switch on its band bit, and a fixed base leg of 22 fins copy that
current into node pb. A 2-fin slvt nmos with vctrl on its gate and a 31 kohm source
resistor adds the control current to the same node. The sum flows in a 48-fin pmos diode.
Every starving pmos has 10 fins on pb, so the ring runs at 10/48 of the sum, and a copy of
that current in a 10-fin nmos diode sets nb for the starving nmos devices. One band step
is 2.5 uA of the sum at tt, and the control range adds about two and a half steps, so
adjacent bands overlap by about 0.6 of a band.

The starving devices are 40 nm long to lower their flicker noise. The starved inverters
are 40 nm long as well, because their gate load sets the stage delay for a given current.
All ring devices are slvt, and the sum diode has 48 slvt fins. In a first version with lvt
devices and a 24-fin lvt diode, pb fell to 0.23 V at ss, the legs and the control device
left saturation in the top bands, and K_vco near 4 GHz fell to 0.40 GHz/V. The slvt
inverters also keep the frequency closer to linear in the current at ss.

The control current follows the bias over corners. ib_vco is set by a resistor of the same
kind as the source resistor of the control device, so both move with rfac and the ratio of
control span to band step holds. ib_vco itself moves with vdd over rfac (-21 % at ss,
+31 % at ff), but with slvt devices the ring is faster at ss than at ff for the same
current, which offsets part of that spread. Band 0 starts between 1.39 and 1.55 GHz at
every corner, and 4 GHz falls in bands 18 to 23.

The ring draws 137 uA (96 uW) at 4 GHz at tt, including the band and control currents.

Ports
-----

========== ====== ==============================================================
port       dir    function
========== ====== ==============================================================
vctrl      in     control voltage, 2/7 to 5/7 of vdd, frequency rises with it
ib         in     ib_vco from the bias, 10 uA at tt, into a diode to vss
band4..0   in     band code, MSB first, frequency rises with the code
ra         inout  output of f2, the node that the realignment switch drives
tap        out    buffered ra, drives the trim and the outbuf
vdd, vss          supply
========== ====== ==============================================================

Results
-------

All figures are from the schematic. The ring bench (``python3 benches/ring.py --corner
CORNER``) simulates the vco with the bias, trim and outbuf cells and the open realignment switch. vctrl is the bias's
vhold at vsel 00 and 11, the trim is at code 32 and the outbuf drives 20 fF. The band code
is stepped from 0 to 31 in one transient for each wire value and end of the control
range, and each band's frequency at tap is averaged over at least three whole periods
after it has settled. The overlap is the smallest (f_high(k) - f_low(k+1)) over the
narrower of the two bands. K_vco is the span of the band that the search picks for 4 GHz
(the highest band below 4 GHz at vsearch), divided by the vhold swing. The maximum time
step is 2 ps. In a check at tt this put every band within 0.2 % of a run at 1 ps.

================== ======= ======= ======= ==========
figure             tt      ss      ff      limit
================== ======= ======= ======= ==========
fmin_ghz           1.473   1.385   1.553   2.0 max
fmax_ghz           5.318   4.770   5.754   4.0 min
overlap            0.604   0.582   0.616   0.25 min
fband1_low_ghz     1.603   1.505   1.692   2.0 max
fband30_high_ghz   5.223   4.690   5.648   4.0 min
kvco_ghz_per_v     0.927   0.751   1.036
band for 4 GHz     20      24      18
fmin_wire2_ghz     1.363   1.264   1.457
fmax_wire2_ghz     4.910   4.329   5.406
overlap_wire2      0.607   0.583   0.620
cpu time, 4 decks  394 s   393 s   410 s
================== ======= ======= ======= ==========

Band 1 starts below 2.0 GHz at ff (1.692 GHz) and band 30 ends above 4.0 GHz at ss
(4.690 GHz), so both targets fall inside bands 1 to 30. Over all 32 bands K_vco ranges from 0.67 to 1.15 GHz/V. The
ring bench takes 7 to 9 CPU minutes a corner against an aim of 3, because each of its four
decks runs about 68 ns at a 2 ps step with 111 transistors.

The block testbench (``python3 -m dectile.deck benches/vco.sp --corner CORNER``) holds
band 20 and steps vctrl through 3/7, 4/7 and 1/2 of vdd. ib comes from the bias cell, and
tap drives the outbuf and a copy of the trim's input stage. The current is the vco's own
supply current at vctrl = vdd/2. It leaves out ib_vco, which the bias draws.

=================== ======= ======= =======
figure              tt      ss      ff
=================== ======= ======= =======
freq_ghz            4.062   3.710   4.346
kvco_ghz_per_v      0.979   0.837   1.081
current_ua          136.9   111.2   179.8
power_uw            95.9    73.9    132.2
=================== ======= ======= =======

.. figure:: ../plots/tuning.png

   Ring bench, schematic, wire 1. Each band is drawn as a straight line between the two
   ends of the control range.

Crossings
---------

The block testbench was run once at the crossings of the specification's ranges. Band 20
gives 3.90 GHz with ss devices at -40 C (0.665 V, passives at 1.2), 4.22 GHz with ff
devices at 125 C and 0.665 V (passives at 0.8), 4.97 GHz with ss devices and passives at
0.8, and 3.00 GHz with ff devices at -40 C and passives at 1.2, against 3.71 to 4.35 GHz at
the corners. The passives move the band by about 25 % through ib_vco. The ring bench was
not run at the crossings.

Limits
------

The ring bench runs with mismatch off. A DC estimate of the band currents with mismatch
on (30 seeds at tt, no transient) shows that the binary legs do not match well enough for
a monotonic band DAC. A threshold offset of 30 mV over the square root of the fin count
moves the current of a 1.25 uA fin in moderate inversion by about 60 % (one sigma), and the input diode's offset
scales every band step against the fixed control span. 14 of the 30 seeds show a gap
between two bands and 21 fall below an overlap of 0.25, most of them at the step from
band 15 to band 16. Closing this needs a segmented DAC or a calibration of the bands,
which the budget of 60 devices does not hold.

The ring bench and the ring decks of the loop bench load ra with the realignment switch held
open, as in the closed loop.
