Wire-2 margins
==============

Method
------

No layout is drawn for the analog blocks, so every local net carries an estimated wire load of 0.15 fF times the
corner parameter wire, and the specification takes the same schematic with every wire load doubled (wire = 2) as
the stand-in for layout parasitics. The ring, the realignment switch and the loop margins are reported at wire 2.

The ring bench (``python3 benches/ring.py --corner C``) runs every band at both ends of vctrl at wire 1 and at
wire 2 in the same command. The rest comes from ``make wire2 CORNER=C``, which runs benches/wire2.py. That script
runs four parts at wire 1 and again at wire 2, in the run folder build/wire2/CORNER, and writes wire2.json and
wire2.md there:

===========  ===============================================================================================
part         command
===========  ===============================================================================================
model        ``python3 benches/model.py --corner C --wire W``: every ring and block job of the model bench at
             wire W, then the loop model and the logic's cold start and relock against those figures
settle       ``python3 benches/loop.py --settle-only --wire W``: the loop bench's settling run alone, from the
             band, trim and icp codes of the model part's cold start and the model's balance, at wire W
realign      ``python3 benches/realign.py --wire W --placements minus20,minus5,zero,plus5,plus20
             --shared-off``: the realignment bench near 4 GHz and near 2 GHz
pulsegen     ``python3 -m dectile.deck benches/pulsegen.sp --set wire=W``: the pulse generator's window against
             the ref_ra edge
===========  ===============================================================================================

The model part at wire 1 is the CI's model bench with an explicit ``--wire 1``, which gives the same decks. Its
beta_wire2 job runs at wire 2 in both parts. The parts share at most three ngspice processes (``--workers``), and
the settling runs start once their model part has finished.

A deck that is written with one wire and run with another would pass unnoticed, because nothing in a result shows
the wire. The script therefore reads every deck that a part wrote, takes the last ``.param wire`` line of each
(ngspice takes the last), and fails unless it equals the part's wire. The ring decks also print the wire that
ngspice resolved and check it. When a part fails, or a figure is missing or not a number, the script still writes
the table with that part's cells marked as not computed and the reason below it, and then exits non-zero.
``--reuse`` takes the record of a part that has already run in the run folder with the same command, passed or
failed, instead of running it again. The table names the run of every part.

Limits
------

The margin of a figure is its distance to the nearer limit, positive when the limit is met.

=====================================  ====================================================================
figure                                 limit
=====================================  ====================================================================
ring, lowest and highest frequency     2.0 GHz or below at band 0 and vctrl low, 4.0 GHz or above at band 31
                                       and vctrl high
band overlap                           at least 0.25 of the narrower band
K_vco                                  0.5 to 1.5 GHz/V
beta, fitted within ±5 ps              0.5 to 0.75 near 2 and 4 GHz
loop bandwidth, N = 8 and 16           3 to 10 MHz
phase margin, N = 8 and 16             at least 50°
jitter at 4 GHz, 10 kHz to 125 MHz     5 ps or less
cold start, relock 16 to 8             5 μs, 1 μs
settling run                           every divider edge of the last 20 cycles within ±10 ps, period error
                                       within 0.1 %, vctrl drift under 0.05 mV a cycle
window                                 40 to 60 ps, opening before and closing after the ref_ra edge
ref_ra edge                            10 to 90 % rise under 15 ps
=====================================  ====================================================================

Results
-------

**Ring bench.** Each column is one run of ``python3 benches/ring.py --corner C`` on the schematic, which runs both
wires in one command. K_vco is the span of the band that the search picks for 4 GHz, divided by the vhold swing.

====================  ===========  =====  =====  =====  ====================
figure                limit        tt     ss     ff     margin, worst corner
====================  ===========  =====  =====  =====  ====================
fmin_ghz              ≤ 2.0        1.584  1.420  1.693  0.307 (ff)
fmin_wire2_ghz        ≤ 2.0        1.535  1.368  1.650  0.350 (ff)
fmax_ghz              ≥ 4.0        5.551  4.812  6.054  0.812 (ss)
fmax_wire2_ghz        ≥ 4.0        5.361  4.610  5.892  0.610 (ss)
overlap               ≥ 0.25       0.640  0.643  0.637  0.387 (ff)
overlap_wire2         ≥ 0.25       0.639  0.643  0.640  0.389 (tt)
kvco_ghz_per_v        0.5 to 1.5   1.064  0.892  1.164  0.336 (ff)
kvco_wire2_ghz_per_v  0.5 to 1.5   1.001  0.823  1.114  0.323 (ss)
band for 4 GHz, w1                 18     23     16
band for 4 GHz, w2                 20     25     17
cpu_min                            6.98   6.99   7.90
====================  ===========  =====  =====  =====  ====================

.. figure:: ../plots/tuning.png

   Ring bench, schematic. Every band from the low to the high end of vctrl at wire 1 (solid) and wire 2 (dashed).

Doubling the wire loads lowers every band by 2.4 to 2.7 % at ff, 3.0 to 3.4 % at tt and 3.7 to 4.2 % at ss,
and the search then picks a band one or two codes higher for 4 GHz. The ring meets its range and overlap at wire 2
at every corner, and K_vco of the band found stays inside 0.5 to 1.5 GHz/V.

**Wire 1 against wire 2.** Each column below is one run of ``make wire2 CORNER=C`` with the code of this commit. The
tables give each figure at wire 1 (w1) and wire 2 (w2), and the margin columns give the smallest margin over the
three corners at each wire. The ring and switch rows and the realignment and pulse generator benches are
simulations of the schematic at that wire. The loop model rows come from the model on block figures measured on
the schematic at that wire, and the settling run is the transistor deck at that wire with the ring and the divider
as stand-ins fitted to those figures. The jitter is an estimate from simulated sensitivities and device noise.

**Ring and switch from the model bench**

===============================  ===========  ======  ======  ======  ======  ======  ======  =========  =========
figure                           limit        tt, w1  tt, w2  ss, w1  ss, w2  ff, w1  ff, w2  margin w1  margin w2
===============================  ===========  ======  ======  ======  ======  ======  ======  =========  =========
fmin, band 0, vctrl low (GHz)    ≤ 2          1.58    1.54    1.42    1.37    1.69    1.65    0.308      0.350
fmax, band 31, vctrl high (GHz)  ≥ 4          5.55    5.36    4.81    4.61    6.05    5.89    0.811      0.610
band overlap (bands)             ≥ 0.25       0.639   0.638   0.643   0.643   0.641   0.640   0.389      0.388
K_vco, 4 GHz curve (GHz/V)       0.5 to 1.5   1.10    0.796   0.922   0.835   1.12    0.990   0.377      0.296
beta, 4 GHz                      0.5 to 0.75  0.661   0.662   0.660   0.660   0.660   0.662   0.089      0.088
beta, 2 GHz                      0.5 to 0.75  0.697   0.694   0.697   0.690   0.704   0.697   0.046      0.053
===============================  ===========  ======  ======  ======  ======  ======  ======  =========  =========

**Loop model**

========================  =======  ======  ======  ======  ======  ======  ======  =========  =========
figure                    limit    tt, w1  tt, w2  ss, w1  ss, w2  ff, w1  ff, w2  margin w1  margin w2
========================  =======  ======  ======  ======  ======  ======  ======  =========  =========
bandwidth, N = 8 (MHz)    3 to 10  5.84    5.97    5.55    5.16    5.37    5.60    2.37       2.16
bandwidth, N = 16 (MHz)   3 to 10  5.95    5.12    5.70    5.18    5.48    5.41    2.48       2.12
phase margin, N = 8 (°)   ≥ 50     84.2    84.0    85.2    85.5    84.1    83.7    34.1       33.7
phase margin, N = 16 (°)  ≥ 50     83.4    84.3    84.5    85.0    83.2    83.3    33.2       33.3
jitter, estimate (ps)     ≤ 5      2.18    1.97    2.76    1.99    2.24    1.91    2.24       3.01
jitter, realign off (ps)           5.04    5.16    6.19    4.89    4.07    4.27
cold start (μs)           ≤ 5      3.20    3.22    3.21    3.20    3.20    3.21    1.79       1.78
relock 16 to 8 (μs)       ≤ 1      0.600   0.580   0.620   0.576   0.576   0.624   0.380      0.376
cold-start band                    18      20      24      25      16      17
========================  =======  ======  ======  ======  ======  ======  ======  =========  =========

**Settling run**

======================  ======  =======  =======  =======  ======  =======  =======  =========  =========
figure                  limit   tt, w1   tt, w2   ss, w1   ss, w2  ff, w1   ff, w2   margin w1  margin w2
======================  ======  =======  =======  =======  ======  =======  =======  =========  =========
locked                  1       1        1        1        1       1        1        0          0
cycles to lock                  30       30       30       30      30       30
worst error (ps)        ±10     -3.95    -4.08    -5.92    -2.71   -4.72    -4.63    4.08       5.37
period error            ±0.1 %  3.8e-05  4.1e-05  2.2e-05  4e-05   4.1e-05  4.3e-05  9.6e-04    9.6e-04
vctrl drift (mV/cycle)  ±0.05   -0.0042  -0.0074  +0.0069  +0.001  +0.0011  -0.0416  0.0431     0.0084
======================  ======  =======  =======  =======  ======  =======  =======  =========  =========

**Realignment bench**

============================  ===========  ======  ======  ======  ======  ======  ======  =========  =========
figure                        limit        tt, w1  tt, w2  ss, w1  ss, w2  ff, w1  ff, w2  margin w1  margin w2
============================  ===========  ======  ======  ======  ======  ======  ======  =========  =========
beta near 4 GHz               0.5 to 0.75  0.663   0.664   0.661   0.660   0.658   0.668   0.087      0.082
shift for +20 ps, 4 GHz (ps)               13.4    13.0    14.8    14.2    10.7    10.4
shift for -20 ps, 4 GHz (ps)               -6.63   -6.96   -7.49   -7.94   -6.24   -6.43
beta near 2 GHz               0.5 to 0.75  0.703   0.693   0.699   0.690   0.710   0.701   0.040      0.049
shift for +20 ps, 2 GHz (ps)               13.5    12.8    15.1    14.2    10.3    9.58
shift for -20 ps, 2 GHz (ps)               -8.13   -8.51   -9.27   -9.56   -7.51   -7.80
============================  ===========  ======  ======  ======  ======  ======  ======  =========  =========

**Pulse generator**

=====================  ========  ======  ======  ======  ======  ======  ======  =========  =========
figure                 limit     tt, w1  tt, w2  ss, w1  ss, w2  ff, w1  ff, w2  margin w1  margin w2
=====================  ========  ======  ======  ======  ======  ======  ======  =========  =========
window width (ps)      40 to 60  61.5    65.1    64.3    68.3    59.4    62.3    -4.30      -8.31
lead over ref_ra (ps)  > 0       31.5    30.3    31.6    29.0    29.0    28.6    29.0       28.6
lag after ref_ra (ps)  > 0       30.0    34.7    32.7    39.3    30.4    33.7    30.0       33.7
refin to ref_ra (ps)             85.6    92.3    108     116     67.9    73.1
ref_ra rise (ps)       ≤ 15      3.84    4.30    5.99    6.47    2.86    3.03    9.01       8.53
ref_ra held (mV)                 612     611     575     573     643     643
=====================  ========  ======  ======  ======  ======  ======  ======  =========  =========

K_vco in the model bench is the slope of the 4 GHz band's curve over ±3/56 of vdd about its 4 GHz point. At wire 2
the search picks a band whose 4 GHz point lies at vsearch, near the low end of vctrl, where the curve is flatter
(0.2375 V against 0.330 V at tt), so the local K_vco falls more than the ring bench's span does. The icp
table then takes a higher code at tt (13 against 11), and the bandwidth at N = 16 stays within the limits.

At ss and wire 2 the sign detector's win output, with the divider late, stays low over the whole first sweep of the
model bench's detect_edges job (8.9 to 35.9 ps), where it is set at 25.4 ps with wire 1. The first run of make
wire2 at ss stopped there. The job now carries a side whose win never rises on from 39 to 72 ps in a second run
(doc/failures.rst, Window sweep at ss with wire 2), and gives 40.4 ps with the divider late and 43.6 ps with it
early at ss and wire 2, against 25.4 and 31.6 ps at wire 1 and the 20 to 25 ps budget. With wire 2 the late
threshold moves from 19.4 to 28.4 ps at tt and from 13.4 to 22.4 ps at ff. The ss columns at wire 2 come from
``python3 benches/wire2.py --corner ss --reuse`` after that change, which ran the model and settling parts at wire 2
again and took the other parts from the first run, whose code they share.

The window of the pulse generator widens at wire 2 to 65.1, 68.3 and 62.3 ps at tt, ss and ff, against 61.5, 64.3
and 59.4 ps with wire 1 and a limit of 60 ps. The lag grows by 3.3 to 6.6 ps and the lead falls by up to 2.6 ps,
because the closing path's high-resistance ramp is slowed most by the added load. The window still encloses the
ref_ra edge by more than 28 ps on either side, and ref_ra rises in under 6.5 ps.

The settling run locks after 30 cycles at every corner and wire that was run. At ff with wire 2 vctrl still moves
by -0.042 mV a cycle over the last 20 cycles, within the 0.05 mV limit by 0.008 mV, where it moves by 0.008 mV or
less elsewhere. Beta stays within 0.658 to 0.668 near 4 GHz and 0.690 to 0.710 near 2 GHz at both wires, and the
shift for a 20 ps error changes by under 1 ps.

CPU
---

CPU minutes of each part and of the whole ``make wire2 CORNER=C`` (sum of the parts, ngspice and Python), on
three ngspice processes while other benches shared the machine. The ring bench is given above.

============  =====  =======  =====
part          tt     ss       ff
============  =====  =======  =====
model, w1     17.3   15.3     21.6
model, w2     15.3   20.0     17.3
settle, w1    16.2   17.4     20.7
settle, w2    16.9   19.8     21.3
realign, w1   8.1    8.6      10.9
realign, w2   9.6    8.6      12.0
pulsegen, w1  1.1    1.1      1.0
pulsegen, w2  1.2    1.0      1.1
total         85.8   91.8     105.9
wall (min)    32.6   2 runs   42.4
============  =====  =======  =====

At ss the parts ran in two commands: the first took 31.1 minutes wall, and its model part at wire 2 ran to its end
(17.7 CPU minutes, not counted above) before it failed. The second ran the model and settling parts at wire 2 in
about 34 minutes wall.

Not run
-------

The following were not run at wire 2: the loop bench's transistor runs (spur, power and the step response against
the model), the whole transistor settle, the reference buffer bench (path skew), the mismatch bench and the
crossings of the specification's ranges. The loop figures at wire 2 are therefore the model's and the settling
run's only.
