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
range, and each band's frequency at tap is averaged over at least two whole periods
after it has settled. The overlap is the smallest (f_high(k) - f_low(k+1)) over the
narrower of the two bands. K_vco is the span of the band that the search picks for 4 GHz
(the highest band below 4 GHz at vsearch), divided by the vhold swing. The maximum time
step is 2 ps. In a check at tt this put every band within 0.2 % of a run at 1 ps. Two
periods in place of three moved every band by under 0.08 % at tt (wire 1, both ends of
the control range) and shortened each deck by a fifth. The bench runs at most two ngspice
processes at once and prints its own CPU time as cpu_min.

================== ======= ======= ======= ==========
figure             tt      ss      ff      limit
================== ======= ======= ======= ==========
fmin_ghz           1.463   1.362   1.551   2.0 max
fmax_ghz           5.278   4.707   5.722   4.0 min
overlap            0.605   0.589   0.618   0.25 min
fband1_low_ghz     1.592   1.479   1.686   2.0 max
fband30_high_ghz   5.183   4.628   5.617   4.0 min
kvco_ghz_per_v     0.934   0.761   1.030
band for 4 GHz     20      24      18
fmin_wire2_ghz     1.355   1.243   1.454
fmax_wire2_ghz     4.875   4.274   5.372
overlap_wire2      0.610   0.591   0.626
cpu_min, 4 decks   4.84    4.00    4.58
================== ======= ======= ======= ==========

Each column is one run of the ring bench with the bias block as it stands (5 kΩ and 4 pF
on gvcf, with a degenerated copy). Band 1 starts below 2.0 GHz at ff (1.686 GHz) and band
30 ends above 4.0 GHz at ss (4.628 GHz), so both targets fall inside bands 1 to 30. Over
all 32 bands at wire 1 K_vco ranges from 0.68 to 1.16 GHz/V. The bench takes 4.0 to 4.8
CPU minutes a corner against its budget of 7. Each of its four decks runs about 52 ns at a
2 ps step with 111 transistors.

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

Figures for the loop model
--------------------------

The loop model takes the ring's figures from dectile/ringfigs.py, which the model bench runs
at its corner with the corner header and netlist that it is given. The same code runs on its
own as ``python3 -m dectile.ringfigs --corner CORNER``. Its decks are under benches/model.
Every figure here is from the schematic at wire 1 unless its row says wire 2.

Band table and curves
~~~~~~~~~~~~~~~~~~~~~

The band table is the ring bench's deck at wire 1, every band at both ends of the control
range. The band that the logic's search returns for 4 GHz and for 2 GHz (the highest band
slower than the target at vsearch) is then run in benches/model/ring_fixed.sp at three
control voltages 3/56 vdd apart, centred where the straight line between that band's two
ends meets the target. That deck holds the same cells and loads as the ring bench, with
vctrl from a source through 4 kΩ × rfac. Each point gets 0.2 ns to settle and at least four
periods. Straight lines between the three points give the control voltage at the target,
which is the operating point of the noise and realignment runs.

Phase noise
~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient. The ring's
phase noise is therefore an estimate from simulated sensitivities and device noise, made at
the 4 GHz band and control voltage.

The impulse sensitivity comes from a transient with 36 small charge kicks and a free run of
the same deck with every kick source at zero, so that both runs share their breakpoints. The
kicks are current triangles of 2 ps base: 16 of 10 aC into r2 (the output of the second
starved stage) and 16 of 5 aC into r5 (the output of the first fixed stage), taken in turn,
then two of 50 aC into pb and two of 30 aC into nb. Kicks are two periods and 1/32 of a
period apart, so the kicks on one node fall at 16 phases spread over the cycle. The delay of
the kicked run against the free run is averaged over both edges of ra from one period after
a kick to the next kick, and the step of that delay at a kick, over its charge, is g(θ), the
advance of every later edge per charge injected at phase θ. A kick that has not settled (a
delay that moves by more than a tenth of its step plus 0.06 ps inside its window) fails the
run. Each kick moves its node by under 10 mV (its charge over the node's capacitance). The
maximum time step is 1 ps, because at 2 ps the two runs drift apart by up to 0.18 ps between
kicks.

The noise comes from .noise of benches/model/isf_noise.sp, the ring held at 24 points of one
cycle of the free run. Every ring node, pb and nb is held by a source at its voltage at that
point, and the current into the sources on r2 and r5 is read at 1 MHz through a unit
transresistance, with the white and flicker parts of every device apart. The currents into
pb and nb are read at one point, because those nodes move by under 25 mV over the cycle, and
an AC analysis of the sources on r2 and r5 at 1 GHz gives each node's capacitance. The trim
and outbuf are left off tap in this deck, because their switched loads float at dc.

With f0 the ring frequency, a white current S_w(θ) into a node gives S_φ(f) = f0² ⟨g² S_w⟩ /
f², one-sided. The flicker of each device, K(θ)/f, gives f0² ⟨g √K⟩² / f³, so it reaches the
phase only through the dc value of g weighted by that device's noise amplitude. r2 stands
for the four starved stages and r5 for the three fixed stages, and pb and nb count once
each. The sum gives ring.h2 and ring.h3 in S_φ(f) = h2 / f² + h3 / f³. Devices of the bias
block are left out, because they enter through the bias figures below. ring.isf_rms is the
rms of the effective ISF Γ(θ) α(θ) of each kind of node, with Γ = 2π f0 g C vdd and α the
square root of the white noise over its largest value.

Bias node
~~~~~~~~~

ring.bias_hz_per_v is the slope of the ring frequency against gvcf, the gate of the pmos
that sources ib_vco. In ring_fixed.sp gvcf is held by a source at its operating point and
stepped by -2, +2 and -2 mV, and the slope is taken from the middle step against the mean of
the other two, which removes a drift that is linear in time. The same steps give the change
of ib_vco and so the transconductance of that pmos. bias.vnoise_white and
bias.vnoise_flicker are the noise current that the bias block's own devices send into the
ring's ib input (from the held-point noise run, with the vco as load), divided by the square
of that transconductance. They are the noise of gvcf referred to the gate of the pmos and so
include that device's own channel noise.

Results
~~~~~~~

The figures below are from ``python3 -m dectile.ringfigs --corner CORNER --workers 2``,
schematic, wire 1 except beta_wire2. L(f) = S_φ(f)/2 is given for reading only.

=====================================  ==========  ==========  ==========
figure                                 tt          ss          ff
=====================================  ==========  ==========  ==========
band for 4 GHz                         20          24          18
vctrl at 4 GHz (V)                     0.3331      0.3214      0.3097
K_vco there (GHz/V)                    0.933       0.766       0.992
band for 2 GHz                         3           5           2
vctrl at 2 GHz (V)                     0.3565      0.2612      0.3800
K_vco there (GHz/V)                    1.120       0.855       1.209
ring.h2 (rad² Hz)                      6.63e+05    5.7e+05     5.97e+05
ring.h3 (rad² Hz²)                     6.57e+10    4.67e+10    5.76e+10
L at 1 MHz, ring alone (dBc/Hz)        -64.4       -65.1       -64.8
L at 10 MHz, ring alone (dBc/Hz)       -84.8       -85.4       -85.2
share of h2 from r2 (4 nodes)          0.25        0.33        0.22
share of h2 from r5 (3 nodes)          0.005       0.018       0.044
share of h2 from pb                    0.68        0.63        0.62
share of h2 from nb                    0.06        0.02        0.12
ring.isf_rms, starved                  0.597       0.526       0.631
ring.isf_rms, fixed                    0.025       0.039       0.088
ISF rms without noise weight, starved  0.706       0.627       0.758
ISF rms without noise weight, fixed    0.029       0.047       0.094
capacitance of r2, r5 (fF)             1.51, 0.66  1.29, 0.59  1.86, 0.76
ring.bias_hz_per_v (GHz/V)             -16.29      -12.49      -17.80
bias.vnoise_white (V²/Hz)              9.98e-16    1.42e-15    6.43e-16
bias.vnoise_flicker (V²)               5.26e-11    8.9e-11     2.89e-11
h2 through gvcf (rad² Hz)              2.65e+05    2.21e+05    2.04e+05
realign.n16.beta                       0.639       0.642       0.617
realign.n16.kick_s (ps)                0.31        0.29        0.28
realign.n8.beta                        0.699       0.698       0.673
realign.n8.kick_s (ps)                 0.61        0.66        0.61
realign.beta_wire2 (wire 2)            0.651       0.656       0.627
CPU time, all jobs (min)               8.7         7.4         10.8
=====================================  ==========  ==========  ==========

The ring's own phase noise at tt is dominated by pb (0.68 of h2). Its noise is mostly
the channel noise of the 8-fin input diode of the band DAC, which the legs copy into pb with
a gain of about 7.75 at band 20. The starved stages give most of the rest and the fixed
stages hardly count, because their ISF is narrow and small. Through gvcf the bias adds
ring.bias_hz_per_v² × bias.vnoise_white = 2.6e5 rad² Hz at tt, 0.40 times the
ring's own h2, with the bias block as it stands (5 kΩ and 4 pF on gvcf and a degenerated
copy).

A run at tt with every kick charge doubled changed the rms of g by under 1 % on r2 and pb,
which carry about nine tenths of h2, and by 14 % on r5 and nb, whose shifts are small or
rest on two kicks. benches/ringbias.py, which steps gvcf by a source in series with the
gate in a run of its own, gives -16.18 GHz/V at the same band and vctrl at tt, against
-16.29 GHz/V here. The jobs take 7.4 to 11 CPU minutes a corner on a loaded machine, of which
the realignment runs take about 40 % and the band table about 30 %.

The held points leave out what the stages' internal nodes (sp, sn) store between
transitions. r2 and r5 stand for their kinds, although r4 drives a lighter fixed stage and
ra and r7 carry more load than r5. The white level at 1 MHz is used over the whole offset
range, which overstates the bias nodes above their poles.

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
