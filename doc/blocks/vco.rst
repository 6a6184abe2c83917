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
(38 uA at tt) into an 8-fin nmos diode, so every fin of the band DAC carries about 4.7 uA. Five
binary-weighted mirror legs of 2 to 32 fins, each with a series switch on its band bit, and
a fixed base leg of 22 fins copy that current into node pb. An 8-fin slvt nmos with vctrl on
its gate and a 7.75 kohm source resistor adds the control current to the same node. The sum
flows in a 192-fin pmos diode. Every starving pmos has 40 fins on pb, so each stage runs at
40/192 of the sum, and a copy of that current in a 40-fin nmos diode sets nb for the
starving nmos devices. One band step is about 9.5 uA of the sum at tt, and the control range adds
about two and a half steps, so adjacent bands overlap by about 0.64 of a band.

Noise
~~~~~

The ring is sized for its phase noise. The starved inverters (24 fins a device), the
starving devices (40 fins), the pb and nb diodes and the control device have four times the
fins of the first ring and carry four times its current at the same frequency, which lowers
the phase noise of the stages and of the starving bias by three to four times. The fixed stages f1
and f2 keep 4 fins, so the realignment switch and the tap buffer are unchanged. f3 has
10 fins, enough to drive the first starved stage without loading ra much further.

The capacitor cib of 40 pF × cfac on ib forms, with the 1/gm of the input diode (about
2 kohm at tt), a pole near 2 MHz on the noise of that diode and of ib_vco. Realignment passes
the ring's frequency noise mostly above 10 MHz (nine tenths of the jitter of a white
frequency noise at tt, in the loop model), so these sources drop out of the jitter, and the
mirror gain of the DAC (7.25 at band 18) no longer multiplies a noise that counts. The input
diode keeps 8 fins and 40 nm, the same device as the copy from which the ring decks take the
bias's operating point, so the .ic of ib_vco matches the ring's input at every corner. A
deck that starts the ring under uic must give ib its operating point, because through a
resistor the capacitor would take microseconds to charge. After en rises, ib_vco charges the
capacitor until the ring's current is within 1 % of its final value. From an empty capacitor,
as at a cold start, that takes 685, 1010 and 414 ns at tt, ss and ff (bias.settle_s of the
model bench), and after en has been low for 200 ns it takes 388, 606 and 230 ns
(ring_input_settle_ns of the bias testbench).

Devices and corners
~~~~~~~~~~~~~~~~~~~

The starving devices are 40 nm long to lower their flicker noise. The starved inverters
are 40 nm long as well, because their gate load sets the stage delay for a given current.
All ring devices are slvt. In a first version with lvt devices and a 24-fin lvt diode for a
quarter of the present current, pb fell to 0.23 V at ss, the legs and the control device
left saturation in the top bands, and K_vco near 4 GHz fell to 0.40 GHz/V. The slvt
inverters also keep the frequency closer to linear in the current at ss.

The control current follows the bias over corners. ib_vco is set by a resistor of the same
kind as the source resistor of the control device, so both move with rfac and the ratio of
control span to band step holds. ib_vco itself moves with vdd over rfac (-25 % at ss and
+35 % at ff), but with slvt devices the ring is faster at ss than at ff for the same
current, which offsets part of that spread. Band 0 starts between 1.42 and 1.69 GHz at
every corner, and 4 GHz falls in bands 16 to 23.

The ring draws 444 uA (311 uW) at 4 GHz at tt, including the band and control currents,
against 137 uA (96 uW) for the first ring.

Ports
-----

========== ====== ==============================================================
port       dir    function
========== ====== ==============================================================
vctrl      in     control voltage, 2/7 to 5/7 of vdd, frequency rises with it
ib         in     ib_vco from the bias, 38 uA at tt, into a diode to vss and cib
band4..0   in     band code, MSB first, frequency rises with the code
ra         inout  output of f2, the node that the realignment switch drives
tap        out    buffered ra, drives the trim and the outbuf
vdd, vss          supply
========== ====== ==============================================================

Results
-------

All figures are from the schematic. The ring bench (``python3 benches/ring.py --corner
CORNER``) simulates the vco with the bias, trim and outbuf cells and the open realignment switch. vctrl is the bias's
vhold at vsel 00 and 11, the trim is at code 64 and the outbuf drives 20 fF. The band code
is stepped from 0 to 31 in one transient for each wire value and end of the control
range, and each band's frequency at tap is averaged over at least two whole periods
after it has settled. The overlap is the smallest (f_high(k) - f_low(k+1)) over the
narrower of the two bands. K_vco is the span of the band that the search picks for 4 GHz
(the highest band below 4 GHz at vsearch), divided by the vhold swing. The maximum time
step is 2 ps. The bench runs at most two ngspice processes at once and prints its own CPU
time as cpu_min.

================== ======= ======= ======= ==========
figure             tt      ss      ff      limit
================== ======= ======= ======= ==========
fmin_ghz           1.584   1.420   1.693   2.0 max
fmax_ghz           5.551   4.812   6.054   4.0 min
overlap            0.640   0.643   0.637   0.25 min
fband1_low_ghz     1.717   1.537   1.835   2.0 max
fband30_high_ghz   5.454   4.731   5.944   4.0 min
kvco_ghz_per_v     1.064   0.892   1.164
band for 4 GHz     18      23      16
fmin_wire2_ghz     1.535   1.368   1.650
fmax_wire2_ghz     5.361   4.610   5.892
overlap_wire2      0.639   0.643   0.640
cpu_min, 4 decks   4.98    4.47    5.56
================== ======= ======= ======= ==========

Each column is one run of the ring bench with the bias block as it stands, made with the
earlier six-bit trim at its mid code 32 on tap. Band 1 starts below 2.0 GHz at ff
(1.835 GHz) and band 30 ends above 4.0 GHz at ss (4.731 GHz), so both targets fall inside
bands 1 to 30. Against the first ring the bands run 2 to 9 % faster, because the wire loads
are a smaller part of the larger nodes, and doubling them lowers the top band by 2.7 to
4.2 % where it lowered the first ring's by 6.1 to 9.2 %. The bench takes 4.5 to 5.6 CPU
minutes a corner against its budget of 7. Each of its four decks runs about 52 ns at a 2 ps
step with 111 transistors.

The block testbench (``python3 -m dectile.deck benches/vco.sp --corner CORNER``) holds
band 18 and steps vctrl through 3/7, 4/7 and 1/2 of vdd. ib comes from the bias cell, and
tap drives the outbuf and a copy of the trim's input stage. The current is the vco's own
supply current at vctrl = vdd/2. It leaves out ib_vco, which the bias draws.

=================== ======= ======= =======
figure              tt      ss      ff
=================== ======= ======= =======
freq_ghz            4.017   3.528   4.335
kvco_ghz_per_v      1.121   0.999   1.203
current_ua          443.8   340.1   598.2
power_uw            310.7   226.1   439.7
cpu_s               19.0    18.7    18.3
=================== ======= ======= =======

.. figure:: ../plots/tuning.png

   Ring bench, schematic, wire 1. Each band is drawn as a straight line between the two
   ends of the control range. The plot was drawn from the first ring's runs and has not
   been redrawn.

Figures for the loop model
--------------------------

The loop model takes the ring's figures from dectile/ringfigs.py, which the model bench runs
at its corner with the corner header and netlist that it is given. The same code runs on its
own as ``python3 -m dectile.ringfigs --corner CORNER``. Its decks are under benches/model.
Every figure here is from the schematic at wire 1 unless its row says wire 2.

Band table and curves
~~~~~~~~~~~~~~~~~~~~~

The band table is the ring bench's deck at wire 1, every band at both ends of the control
range. At the low end each band keeps the ring bench's window. At the high end each band's
window is sized from its period at the low end (0.1 ns plus three of those periods times 1.1),
because a band always runs faster at the high end. The band that the logic's search returns for 4 GHz and for 2 GHz (the highest band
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
transresistance, with the white and flicker parts of every device apart. An AC analysis of
the sources on r2 and r5 at 1 GHz gives each node's capacitance. The currents into pb and nb
are read at the first point only, because those nodes move by under 25 mV over the cycle, and
over a sweep from 10 kHz to 1 GHz at 8 points a decade. The sweep is needed there because the
input diode's noise reaches pb through the input filter (cib), which a reading at one
frequency would take as white. The trim and outbuf are left off tap in this deck, because
their switched loads float at dc.

With f0 the ring frequency, a white current S_w(θ) into a node gives S_φ(f) = f0² ⟨g² S_w⟩ /
f², one-sided. The flicker of each device, K(θ)/f, gives f0² ⟨g √K⟩² / f³, so it reaches the
phase only through the dc value of g weighted by that device's noise amplitude. r2 stands
for the four starved stages and r5 for the three fixed stages, and their sum gives ring.h2
and ring.h3. pb and nb are held and answer a kick alike at every phase, so a current of
density S(f) into either gives the ring a frequency noise of f0² g² S(f), with g the mean of
that node's kicks. The sum over both nodes of the vco's own devices, the input diode
included, is ring.freq_noise at the frequencies ring.noise_hz. The ring's phase noise is then
S_φ(f) = (h2 + ring.freq_noise(f)) / f² + h3 / f³. Devices of the bias block are left out,
because they enter through the bias figures below. ring.isf_rms is the rms of the effective
ISF Γ(θ) α(θ) of each kind of node, with Γ = 2π f0 g C vdd and α the square root of the white
noise over its largest value.

Ring input and bias noise
~~~~~~~~~~~~~~~~~~~~~~~~~

The bias reaches the ring only through the voltage of the ring's input ib, on which cib
filters the bias's current noise together with the input diode. The bias's figures are
therefore taken at that node. The job ring_input holds ib in ring_fixed.sp by a source at the
bias's operating point and steps it by -2, +2 and -2 mV, with 0.3 ns to settle and at least
four periods at each level. The slope of the ring frequency from the middle step against the
mean of the other two (which removes a drift that is linear in time) is the ring's static
sensitivity to ib. The held-point noise run gives the voltage noise on ib over the same sweep
as pb and nb, with the bias, the input diode and cib in place. Only the bias block's devices
are counted, because the input diode's noise belongs to ring.freq_noise through pb.
bias.freq_noise is the square of the slope times that noise, at the frequencies
bias.noise_hz.

As a check, the bias block's noise current into the held pb node, times f0² g² with the mean
kick on pb, gives the same spectrum by a second route. The ratio of the two at 10 MHz is
given in the results.

Results
~~~~~~~

The figures below are from the model bench, ``python3 benches/model.py --corner CORNER --workers 2
--write-blocks tests/cases/blocks_CORNER.json --write-fit model/fit/CORNER.json``, which runs these
jobs, on the schematic at wire 1 except beta_wire2. L(f) = S_φ(f)/2 is given for reading only.
Frequency noise is one-sided, in Hz²/Hz.

=====================================  ==========  ==========  ==========
figure                                 tt          ss          ff
=====================================  ==========  ==========  ==========
band for 4 GHz                         18          23          16
vctrl at 4 GHz (V)                     0.3447      0.3401      0.3118
K_vco there (GHz/V)                    1.098       0.922       1.123
band for 2 GHz                         2           4           1
vctrl at 2 GHz (V)                     0.3394      0.3094      0.3554
K_vco there (GHz/V)                    1.232       1.091       1.297
ring.h2, stage nodes (rad² Hz)         5.75e+04    6.21e+04    4.99e+04
ring.h3, stage nodes (rad² Hz²)        1.08e+09    1.53e+09    1.10e+09
share of h2 from r2 (4 nodes)          0.93        0.90        0.91
ring.freq_noise at 1 MHz               6.46e+04    1.25e+05    9.97e+04
ring.freq_noise at 10 MHz              2.19e+04    7.07e+04    3.48e+04
of which nb at 10 MHz                  0.35        0.71        0.31
L at 1 MHz, ring alone (dBc/Hz)        -72.1       -70.2       -71.2
L at 10 MHz, ring alone (dBc/Hz)       -94.0       -91.8       -93.7
ring.isf_rms, starved                  0.614       0.512       0.681
ring.isf_rms, fixed                    0.028       0.030       0.036
slope against ib (GHz/V)               42.6        34.4        49.3
bias.freq_noise at 1 MHz               9.37e+04    4.77e+04    9.89e+04
bias.freq_noise at 10 MHz              911         381         2406
through pb over through ib, 10 MHz     0.88        1.26        1.57
share of rvos at 10 MHz                0.50        0.47        0.44
share of Nvco at 10 MHz                0.29        0.37        0.19
share of Nvcen at 10 MHz               0.10        0.13        0.08
realign.n16.beta                       0.661       0.660       0.660
realign.n16.kick_s (ps)                0.29        0.26        0.26
realign.n8.beta                        0.697       0.697       0.704
realign.n8.kick_s (ps)                 0.41        0.60        0.50
realign.beta_wire2 (wire 2)            0.666       0.661       0.665
CPU time of the ring jobs (min)        9.8         7.2         8.9
=====================================  ==========  ==========  ==========

Above the input pole the ring's own bias nodes fall to about a third of their level at
1 MHz, and at ss nb gives most of what remains. The nb share rests on the two kicks into nb,
whose shifts differ by up to three times between the kicks, so it is the least sure part of
the ring's noise. The bias's noise at 10 MHz comes mostly from the copy that sources ib_vco:
its 2.5 kΩ source resistor (rvos), its channel (Nvco) and its enable switch (Nvcen), which no
filter in the bias reaches. The second route through the pb kicks gives 0.88 to 1.57 times
the figure through ib, which is how far the two kicks on pb and the static slope agree.

The loop model (model.evaluate) on the block figures of the same runs gives:

=====================================  ==========  ==========  ==========
model figure                           tt          ss          ff
=====================================  ==========  ==========  ==========
jitter_ps, 10 kHz to 125 MHz at 4 GHz  2.18        2.76        2.24
of which ring                          2.07        2.66        2.12
of which bias                          0.159       0.103       0.255
bias over ring                         0.077       0.039       0.121
of which charge pump                   0.44        0.37        0.51
of which reference path                0.32        0.48        0.22
of which reference input               0.41        0.41        0.40
jitter_off_ps                          5.03        6.22        4.08
=====================================  ==========  ==========  ==========

These are estimates from simulated sensitivities and device noise. The first ring gave
7.27 ps at tt on the same model, and the present ring 2.47 ps while the bias nodes were read
as white at 1 MHz.

Bias share
~~~~~~~~~~

The plan holds the bias under a tenth of the ring's own jitter. It is at tt and ss, but at ff
the bias gives 0.121 of the ring's jitter, where the input pole is highest (about 3 MHz, with
cfac at 0.8 and ib_vco at 51 uA) and the slope against ib the steepest. Through the pb kicks
the share would be 0.072, 0.044 and 0.15. In quadrature the bias adds 0.7 % to the ring's
jitter at ff. A study outside the project on the same cells gave 0.108 with 4 pF at the bias
amplifier's output beside 60 pF on ib, and 0.088 with 80 pF, at twice the capacitor and about
twice the time that the ring takes to follow en.

Crossings
---------

The block testbench was run once at the crossings of the specification's ranges with the
first ring (10 uA of ib_vco, band 20). Band 20 gave 3.90 GHz with ss devices at -40 C
(0.665 V, passives at 1.2), 4.22 GHz with ff devices at 125 C and 0.665 V (passives at 0.8),
4.97 GHz with ss devices and passives at 0.8, and 3.00 GHz with ff devices at -40 C and
passives at 1.2, against 3.71 to 4.35 GHz at the corners. The passives moved the band by
about 25 % through ib_vco. With the present ring the block testbench ran at the crossings in
``make crossings`` (doc/blocks/crossings.rst), where band 18 gave 3.03 GHz with passives at
+20 % against ff devices and 4.40 GHz with passives at -20 % against ss devices, and K_vco
stayed inside its limits at every point. The ring bench has not been run at the crossings.

Limits
------

The ring bench runs with mismatch off. A DC estimate of the band currents of the first ring
with mismatch on (30 seeds at tt, no transient) showed that the binary legs do not match
well enough for a monotonic band DAC. A threshold offset of 30 mV over the square root of
the fin count moved the current of a 1.25 uA fin in moderate inversion by about 60 % (one
sigma), and the input diode's offset scales every band step against the fixed control span.
14 of the 30 seeds showed a gap between two bands and 21 fell below an overlap of 0.25, most
of them at the step from band 15 to band 16. The legs now run at 5 uA a fin, deeper in
inversion, which lowers the current's sensitivity to a threshold offset, but the estimate
has not been repeated. Closing this needs a segmented DAC or a calibration of the bands,
which the budget of 60 devices does not hold.

The ring bench and the ring decks of the loop bench load ra with the realignment switch held
open, as in the closed loop.
