Model bench
===========

Design
------

The model bench measures the block figures that the loop model needs at one corner, and then runs the model and
the control logic against them. It is one script, ``python3 benches/model.py``, which is the signoff bench
``model`` with every cell in its ``cell`` list. Under signoff it takes the corner's header and netlist from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and standalone it builds them for ``--corner``. Nothing is carried from
one run to the next.

The ring's jobs (dectile/ringfigs.py) and the block jobs below (dectile/blockfigs.py) run side by side in one pool
of ``--workers`` threads (default 3). Each job runs its ngspice processes one at a time in its own run folder
under build/model/CORNER (or $SIGNOFF_DIR), so a worker never holds more than one ngspice thread. The figures are
assembled into blocks.json in the run folder, in the form that model.blocks.Blocks reads. The bench then calls
model.evaluate and the logic's cold start and relock (model.cosim), and prints:

==================  ==========================================================
figure              source
==================  ==========================================================
bw_n8_mhz           loop model, realignment on, N = 8
bw_n16_mhz          loop model, realignment on, N = 16
pm_n8_deg           loop model, realignment on, N = 8
pm_n16_deg          loop model, realignment on, N = 16
jitter_ps           noise budget at 4 GHz, 10 kHz to 125 MHz, realignment on
jitter_off_ps       the same with realignment off
coldstart_us        logic through cocotb against the cycle model, enable to the rise of lock at N = 16
relock_us           the same, ratio write from 16 to 8 to the rise of lock
beta                realign.n16.beta from the realignment bench
beta_wire2          the same near 4 GHz with wire = 2
cpu_min             the bench's CPU time, its ngspice processes included
==================  ==========================================================

With ``--loop`` (signoff bench ``loop``) the same script goes on to the loop bench's runs (benches/loop.py),
started from the band, trim and icp codes that the model's cold start reached and from the model's balance vctrl,
and prints loop.locked, spur_dbc, power_mw, step_error_pct and cpu_min. ``--blocks-only`` stops after
blocks.json, ``--write-blocks PATH`` also writes the figures as a case file of the logic bench, with a field that
names the command and corner that made it, ``--write-fit PATH`` writes the figures that the icp fit reads
(model/fit), also naming the command, and ``--plot PATH`` copies the phase-noise plot drawn at tt.

A failed job, a missing figure or a model error ends the bench with a non-zero exit and a message that names it.
So does a cold start or relock in which lock rises while the loop model is not in lock (PFD error within 10 ps and
mean period within 0.1 % over the 20 cycles from the rise).
The reference input's noise, refin.dbc_hz = -145 dBc/Hz, is the specification's kind of assumption and is typed,
not measured.

Block jobs
----------

Every deck is a plain ngspice file under benches/model, filled in by dectile/blockfigs.py. All run on the
schematic with the corner's wire factor, and every clock comes from a source through 200 Ω with 15 ps edges.

==============  =================  ====================================================================
job             deck               what it measures
==============  =================  ====================================================================
bias_start      bias_start.sp      en rising at 2 ns with the reference running, ib_vco into a copy of
                                   the ring's input (its diode, cib and its legs) and ib_cp into the pump
                                   for 1.6 μs; vhold at each vsel; then the pump's up current into
                                   vctrl = vdd/2 at each code, 5 ns a code
pump_noise      pump_noise.sp      .noise of the pump's output current with up and dn both on, code 10,
                                   vctrl = vdd/2, sparse solver
filter_ac       filter_ac.sp       impedance of the vctrl node from 100 kHz to 100 MHz, acq low and
                                   high: the filter, vwin, the pump's output and the ring's control input
detect_edges    detect_edges.sp    pfd, pump at code 10 and sign detector with 33 set phase errors, one
                pump_rest.sp       a 1.5 ns period, from the pump's own rest state
detect_vwin     detect_vwin.sp     one decision of each window comparator at a fixed vctrl, 9 runs
path_delay      path_delay.sp      reference buffer and switch (realignment off), ring at band 20 and
                                   vctrl = vdd/2 with ib_vco from the bias block, trim at code 64,
                                   divider at N = 8, pfd and detector
path_trim       path_trim.sp       tap to dclk at every trim code, one code a tap period at 4 GHz
ref_noise       ref_noise.sp       slope of each reference buffer node on the rising ref_ra edge, then
                                   .noise of each node with refin high
==============  =================  ====================================================================

Measurements
------------

**Pump current.** cp.i_cp is the mean up current over one reference period, 1 ns after each code change. The pump
takes ib_cp from the real bias block, which by then has settled (its mean over the last 80 ns before the sweep
must agree with the 80 ns before that within 0.2 %).

**Bias settling.** bias.settle_s is the later of the times at which the ring's current and ib_cp enter and stay
within 1 % of their final values, counted from en crossing half supply. The ring's current is the drain current of
the copy of its legs, which follows ib_vco only as ib_vco charges cib from zero, so it settles last. ib_vco's own
settling is kept in jobs.json. Each final value is the mean over the last 80 ns before the sweep and must agree
with the 80 ns before that within 0.2 %. The deck runs at a maximum step of 100 ps. At tt a 40 ps step gave the
same settling times within 0.005 ns, the same pump currents within 0.006 % and the same vhold, at 1.6 times the
CPU time. The operating point with en low needs rshunt at 10 GΩ at ff (Design failures, Bias start-up at ff).
The deck starts from that operating point, the state of a bias whose supply has long been up. Its start from
power-up (up = 1) is the job bias_power_up, which the model bench does not run (bias page, Results).

**Pump offset and reset.** Each period's net charge into vctrl is integrated from 0.5 ns before the reference
edge over one period. cp.offset_s is the error at which a least-squares line through charge against error crosses
zero. The slope must lie between 30 and 400 μA, which catches swapped up and dn. pfd.reset_s is the mean time that
up and dn are both high. Errors are measured at the pfd pins, div less ref_pfd.

**Sign detector.** The error sweeps up through -5.5 to +0.5 ps and back through -0.4 to -4.6 ps. Each sweep's flip
lies halfway between the last period with the old sign and the first with the new, read 0.56 ns after the falling
reference edge, and signdet.offset_s is the mean of the two. signdet.win_s is the mean of the leads at which win is
set with the divider late and early, from sweeps of 9 to 36 ps in 3 ps steps, and both are kept in jobs.json.

The pump starts from its operating point at rest (.ic lines from pump_rest.sp) on a supply of its own, with cp_en
raised after the pfd has come up. The pfd and the detector start from zero on a ramped supply. The 1.5 ns period
cuts the run to 37 % of one at 4 ns. At tt the figures of a 1.5 ns period agree with those of a 2 ns period
within 0.01 ps (offsets, reset overlap and both window edges), while at 1.25 ns the early window edge moves by a
whole 3 ps step, so the period is not shortened further.

**Window comparators.** Each comparator is bisected seven times from a bracket 37 mV below to 43 mV above its
ladder tap (14/56 and 43/56 of vdd), two copies at once, so that vwin.low_v and vwin.high_v are known to 0.6 mV.
Both ends of the bracket are checked first.

**Filter.** The model's filter is the whole vctrl node, not the filter cell alone. The deck holds the lpf cell
with hold open, the vwin cell with refck held high (its comparators resting), the pump enabled at code 10 with up
and dn low (both steering switches off) and the vco with its control input on vctrl (band 20, ib_vco from an ideal
10 μA), all at their operating point with vctrl at vdd/2 through 10 MΩ. A 1 A AC current into vctrl gives the
node's impedance. vwin's two input filters (400 kΩ with 25 fF each) load vctrl as a series branch with a corner
near 16 MHz, which a plain C2 does not fit (4 % off with acq low, 9 % with acq high, with R 50 % high). The
admittance is therefore fitted to a conductance, C2, R in series with C1 and a second series branch. A linearised
fit, reweighted four times, gives the two time constants, and a linear fit with them held gives the capacitances.
The branch with the larger capacitance is R with C1. lpf.c2 is C2 plus the second branch's capacitance, the
node's whole capacitance beside C1 below that corner, so that the model never counts less capacitance than the
node has. The fit must hold within 1 %, and C1, C2 and the branch with acq high must agree with acq low within
10 %. lpf.r, lpf.c1 and lpf.c2 come from acq low, and lpf.r_acq is the resistance that acq adds. Above about
100 MHz the open bypass gate's capacitance makes the network depart from this form, so the sweep stops there.

**Paths.** path.replica_s is ref_pfd less ref_ra, and path.divider_s is div less the ra edge that started its
count through tap and dclk, both at half supply and averaged over the edges after 1.5 ns. The divider path must
agree within 0.5 ps from edge to edge. path.trim_s is the delay from the first rising tap edge 0.13 ns or more
after each code change to the next rising dclk edge, for each of the 128 codes. dclk is loaded by the gates that
the divider puts on it, as in the reference buffer's replica.

**Pump noise.** The noise of every element is read from the noise analysis, and the elements must add up to the
whole output within 2 %. The trim amplifier and its input resistor are left out, because with up and dn held on
the bench opens the trim loop, and their noise then reaches the output through the amplifier's open-loop gain. The
rest is fitted to white + flicker / f between 2 and 300 MHz. Below about 1 MHz the bench cannot show what the
closed trim loop would remove, so the flicker part is an estimate. The model scales the white and flicker parts by
the share of the period that the pump conducts (pfd.reset_s / t_ref).

**Reference path.** Each node of the ref_ra path (refin_b, the ramp, ra_b, ra_d, ref_ra) contributes its
integrated noise voltage, from .noise with refin high, over its slope at half supply on the rising ref_ra edge.
The sum of the squares is the variance of one edge. Edges are uncorrelated from period to period, so
refpath.jitter_white is twice that variance over f_ref, flat from 0 to f_ref / 2. ngspice devices are silent in a
transient, so this, like every random-jitter figure of the model, is an estimate from simulated sensitivities and
device noise.

Run time
--------

Almost all of the bench's CPU time is in ngspice, and every transient runs at its maximum time step for over 90 %
of its points, so a job's CPU time follows its simulated time over that step. Four jobs were shortened, each where
a check at tt showed its figures move by less than stated:

==============  ==========================================================  =====================================
job             change                                                      check at tt
==============  ==========================================================  =====================================
detect_edges    1.5 ns reference period in place of 2 ns                    every figure within 0.01 ps
bias_start      100 ps maximum step in place of 20 ps                       40 ps against 20 ps: settling
                                                                            within 0.05 ns, currents within
                                                                            0.003 %; 100 ps against 40 ps:
                                                                            0.005 ns and 0.006 %
bands_high      each band held for 0.1 ns plus three of its periods at the  every band within 0.07 % of the ring
                low end of vctrl times 1.1, in place of the ring bench's    bench's windows (most within
                fixed windows; a band always runs faster at the high end    0.03 %), 24 % less CPU
realign_wire2   placements at -5 and +5 ps only                             the least-squares slope is the same
                                                                            with the one at 0 ps, because the
                                                                            placements share the free run
==============  ==========================================================  =====================================

bands_high therefore waits for bands_low. Other cuts moved a figure too far and were not taken: a 1.25 ns period
moved the early window edge by one 3 ps step, a 3 ps step in the band table moved frequencies by up to 0.3 %, a
1.25 ps step in the impulse-sensitivity runs moved ring.h2 by -5 % and ring.h3 by -8 %, 12 kicks a stage node in
place of 16 moved them by +2.5 % and +4 % (the kicks on pb and nb alone by up to 40 %), and a 1.25 ps step in the
realignment runs moved β near 2 GHz by -0.013. Near 2 GHz β also moves by 0.006 between runs of the same cells
whose control voltage differs by 0.1 mV, because that decides which placements share the free run.

The largest remaining item is the realignment runs. Each starts the ring from rest, but the ring settles within
its first period, and the 2.6 ns before the pulse are the 2 ns low phase of the reference before its edge. A start
from a running state with a shorter low phase cut the runs near 4 GHz by about 40 % but moved β near 2 GHz by
+0.0067, so it was not taken (Design failures, Running start of the realignment runs). Near 2 GHz at tt and ff
every placement also takes a run of its own with ra_en low (Realignment switch, Testbench).

Results
-------

Schematic, wire 1 except beta_wire2, from ``python3 benches/model.py --corner C --workers 2 --write-blocks
tests/cases/blocks_C.json --write-fit model/fit/C.json --out build/biasnoise/C``, run at tt, ss and ff in that
order with one state of the cells, the loop filter with R_acq at 50 kΩ and C2 at 10 fF. The noise figures are
estimates from simulated sensitivities and device noise.

============================  =============  ==============  ==============  ==============
figure                        job            tt              ss              ff
============================  =============  ==============  ==============  ==============
cp.i_cp, code 0 (μA)          bias_start     13.7            15.4            11.7
cp.i_cp, code 10 (μA)         bias_start     139.2           149.6           121.3
cp.i_cp, code 15 (μA)         bias_start     197.9           205.4           174.4
bias.settle_s (ns)            bias_start     685             1010            414
ib_vco to 1 % (ns)            bias_start     457             746             242
ib_cp to 1 % (ns)             bias_start     213             294             157
vhold.levels (V)              bias_start     0.200 to 0.500  0.190 to 0.475  0.210 to 0.525
cp.offset_s (ps)              detect_edges   -2.77           -3.05           -2.35
cp.noise_white (A²/Hz)        pump_noise     6.8e-22         6.7e-22         7.0e-22
cp.noise_flicker (A²)         pump_noise     1.1e-16         2.7e-16         7.6e-17
pfd.reset_s (ps)              detect_edges   39.6            48.9            31.5
lpf.r (kΩ)                    filter_ac      2.063           2.488           1.661
lpf.r_acq (kΩ)                filter_ac      50.3            59.4            39.9
lpf.c1 (pF)                   filter_ac      0.511           0.610           0.412
lpf.c2, whole node (fF)       filter_ac      65.7            79.5            54.5
C2 without vwin (fF)          filter_ac      12.1            13.9            11.8
vwin branch (kΩ, fF)          filter_ac      199, 53.6       243, 65.6       162, 42.6
node fit misfit (%)           filter_ac      0.05            0.05            0.03
signdet.offset_s (ps)         detect_edges   -2.90           -3.26           -2.53
signdet.win_s (ps)            detect_edges   22.5            28.5            16.5
win, divider late (ps)        detect_edges   19.4            25.4            13.4
win, divider early (ps)       detect_edges   25.6            31.6            19.6
vwin.low_v (V)                detect_vwin    0.1752          0.1664          0.1839
vwin.high_v (V)               detect_vwin    0.5377          0.5108          0.5646
path.replica_s (ps)           path_delay     134.6           162.8           118.1
path.divider_s (ps)           path_delay     131.6           159.0           115.6
ring in path_delay (GHz)      path_delay     4.07            3.63            4.26
path.trim_s, code 0 (ps)      path_trim      56.6            74.7            44.1
path.trim_s, code 32 (ps)     path_trim      113.3           134.6           101.8
path.trim_s, code 63 (ps)     path_trim      168.2           191.4           157.2
refpath.jitter_white (s²/Hz)  ref_noise      1.6e-33         3.5e-33         7.4e-34
edge rms of ref_ra (ps)       ref_noise      0.45            0.67            0.30
realign.n16.beta              realign_n16    0.661           0.660           0.660
realign.n16.kick_s (ps)       realign_n16    0.29            0.26            0.26
realign.n8.beta               realign_n8     0.697           0.697           0.704
realign.n8.kick_s (ps)        realign_n8     0.41            0.60            0.50
realign.beta_wire2            realign_wire2  0.666           0.661           0.665
ring.h2, stages (rad² Hz)     isf_*          5.75e+04        6.21e+04        4.99e+04
ring.h3, stages (rad² Hz²)    isf_*          1.08e+09        1.53e+09        1.10e+09
slope against ib (GHz/V)      ring_input     42.6            34.4            49.3
============================  =============  ==============  ==============  ==============

These runs were made with the earlier six-bit trim (codes 0 to 63, mid code 32), so path_delay held the trim at
code 32 and path_trim timed 64 codes, one every nanosecond. The seven-bit trim's table from path_trim is given on
its page (Trim delay, Results).

The sign detector's offset referred to the pins is -2.5 to -3.3 ps, against 0.1 ps at tt in the detector's own
testbench, whose pump starts from zero. With the pump at rest its steering gates load up and dn unequally, and up
reaches the arbiter about 2.7 ps ahead of dn at zero error. This is the same skew that sets the pump's static
offset, and it misses the detector's 2 ps budget. Most of the reference path's jitter comes from the ramp node
ahead of the ref_ra driver. The spectra ring.freq_noise and bias.freq_noise are given on the vco page (Ring
oscillator, Results).

The printed figures, model and logic (cosim) against these block figures:

============================  ==============  ==============  ==============
figure                        tt              ss              ff
============================  ==============  ==============  ==============
bw_n8_mhz                     5.83            5.53            5.36
bw_n16_mhz                    5.95            5.68            5.48
pm_n8_deg                     84.2            85.3            84.1
pm_n16_deg                    83.4            84.5            83.2
jitter_ps                     2.18            2.76            2.24
jitter_off_ps                 5.03            6.22            4.08
coldstart_us                  2.720           2.724           3.196
relock_us                     0.600           0.620           0.576
beta                          0.661           0.660           0.660
beta_wire2                    0.666           0.661           0.665
cpu_min                       13.82           11.10           12.76
============================  ==============  ==============  ==============

The logic's wait after en was 200 cycles in the runs at tt and ss and 320 cycles in the run at ff. With 320
cycles and the icp table fitted to these figures (model/fit), model.cosim on the same block figures gives a cold
start of 3.200, 3.208 and 3.196 μs, and the model the same bandwidths, margins and relock times. The ring gives
2.07, 2.66 and 2.12 ps of jitter_ps and the bias 0.159, 0.103 and 0.255 ps. The loop mode (``--loop``) was not
run with these cells.

The pump's trim capacitor was later cut from 5 to 2 pF (Design failures, Pump trim at ss in the loop bench). With
it, ``python3 benches/model.py --loop --corner C`` gave the following model figures, with the icp table and the
logic's wait of 320 cycles unchanged:

============================  ==============  ==============  ==============
figure                        tt              ss              ff
============================  ==============  ==============  ==============
bw_n8_mhz                     5.84            5.55            5.37
bw_n16_mhz                    5.95            5.70            5.48
pm_n8_deg                     84.2            85.2            84.1
pm_n16_deg                    83.4            84.5            83.2
jitter_ps                     2.18            2.76            2.24
jitter_off_ps                 5.04            6.19            4.07
coldstart_us                  3.200           3.208           3.196
relock_us                     0.600           0.620           0.576
beta                          0.661           0.660           0.660
beta_wire2                    0.666           0.661           0.665
============================  ==============  ==============  ==============

The figures of the CI run are given in the README.

The bench's CPU time is the printed cpu_min, with the ngspice analysis time of each job below (seconds). The
machine carried a load of 4 to 6 from other runs, and the same job varies by up to 30 % between runs, so a figure
here is good to about that. cpu_min is 11.1 to 13.8 minutes against the 12 minutes planned for the bench a
corner, so the plan's aim is met at ss alone (Run time above). The rest of cpu_min, 30 to 60 s a run, is the
Verilator build, the two co-simulations, the model and ngspice's start-up.

==============  ========  ========  ========
job             tt        ss        ff
==============  ========  ========  ========
bias_start      33.0      27.4      28.2
pump_noise      0.1       0.1       0.1
filter_ac       1.8       3.0       1.9
bands_low       72.2      59.2      76.2
detect_vwin     17.5      22.8      17.5
path_delay      25.5      24.1      21.3
detect_edges    91.9      88.5      91.7
ref_noise       3.5       3.7       3.0
path_trim       33.9      30.9      32.8
bands_high      47.4      47.3      45.9
curve_4g        9.1       6.8       9.2
curve_2g        16.2      11.5      15.9
isf_free        51.3      43.6      45.8
isf_kicked      56.3      42.3      45.6
ring_input      11.4      8.4       8.6
realign_wire2   61.3      47.0      50.4
realign_n16     78.2      65.6      67.3
isf_noise       24.7      18.2      20.4
realign_n8      157.1     79.3      150.0
all jobs        792       630       732
==============  ========  ========  ========

The path_trim times are those of the six-bit job. The seven-bit job took 44, 46 and 38 s at tt, ss and ff in
``python3 -m dectile.blockfigs --corner C --only path_trim`` (Trim delay, Results).
