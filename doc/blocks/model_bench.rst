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
coldstart_us        logic through cocotb against the cycle model, enable to lock at N = 16
relock_us           the same, ratio write from 16 to 8 to lock
beta                realign.n16.beta from the realignment bench
beta_wire2          the same near 4 GHz with wire = 2
cpu_min             the bench's CPU time, its ngspice processes included
==================  ==========================================================

With ``--loop`` (signoff bench ``loop``) the same script goes on to the loop bench's runs (benches/loop.py),
started from the band, trim and icp codes that the model's cold start reached and from the model's balance vctrl,
and prints loop.locked, spur_dbc, power_mw, step_error_pct and cpu_min. ``--blocks-only`` stops after
blocks.json, ``--write-blocks PATH`` also writes the figures as a case file of the logic bench, with a field that
names the command and corner that made it, and ``--plot PATH`` copies the phase-noise plot drawn at tt.

A failed job, a missing figure or a model error ends the bench with a non-zero exit and a message that names it.
The reference input's noise, refin.dbc_hz = -145 dBc/Hz, is the specification's kind of assumption and is typed,
not measured.

Block jobs
----------

Every deck is a plain ngspice file under benches/model, filled in by dectile/blockfigs.py. All run on the
schematic with the corner's wire factor, and every clock comes from a source through 200 Ω with 15 ps edges.

==============  =================  ====================================================================
job             deck               what it measures
==============  =================  ====================================================================
bias_start      bias_start.sp      vhold at each vsel (operating points); en rising at 2 ns with the
                                   reference running, ib_vco into a copy of the ring's input and ib_cp
                                   into the pump; then the pump's up current into vctrl = vdd/2 at each
                                   code, 5 ns a code
pump_noise      pump_noise.sp      .noise of the pump's output current with up and dn both on, code 10,
                                   vctrl = vdd/2, sparse solver
filter_ac       filter_ac.sp       impedance at vctrl from 100 kHz to 100 MHz, acq low and high
detect_edges    detect_edges.sp    pfd, pump at code 10 and sign detector with 33 set phase errors, one
                pump_rest.sp       a 2 ns period, from the pump's own rest state
detect_vwin     detect_vwin.sp     one decision of each window comparator at a fixed vctrl, 9 runs
path_delay      path_delay.sp      reference buffer and switch (realignment off), ring at band 20 and
                                   vctrl = vdd/2, trim at code 32, divider at N = 8, pfd and detector
path_trim       path_trim.sp       tap to dclk at every trim code, one code a nanosecond at 4 GHz
ref_noise       ref_noise.sp       slope of each reference buffer node on the rising ref_ra edge, then
                                   .noise of each node with refin high
==============  =================  ====================================================================

Measurements
------------

**Pump current.** cp.i_cp is the mean up current over one reference period, 1 ns after each code change. The pump
takes ib_cp from the real bias block, which by then has settled (its mean over the last 80 ns before the sweep
must agree with the 80 ns before that within 0.2 %).

**Bias settling.** bias.settle_s is the later of the times at which ib_vco and ib_cp enter and stay within 1 % of
their final values, counted from en crossing half supply.

**Pump offset and reset.** Each period's net charge into vctrl is integrated from 0.5 ns before the reference
edge over one period. cp.offset_s is the error at which a least-squares line through charge against error crosses
zero. The slope must lie between 30 and 400 μA, which catches swapped up and dn. pfd.reset_s is the mean time that
up and dn are both high. Errors are measured at the pfd pins, div less ref_pfd.

**Sign detector.** The error sweeps up through -5.5 to +0.5 ps and back through -0.4 to -4.6 ps. Each sweep's flip
lies halfway between the last period with the old sign and the first with the new, read 0.75 ns after the falling
reference edge, and signdet.offset_s is the mean of the two. signdet.win_s is the mean of the leads at which win is
set with the divider late and early, from sweeps of 9 to 36 ps in 3 ps steps, and both are kept in jobs.json.

The pump starts from its operating point at rest (.ic lines from pump_rest.sp) on a supply of its own, with cp_en
raised after the pfd has come up. The pfd and the detector start from zero on a ramped supply. The 2 ns period
halves the run time. The detector's decision and the pump's charge per period do not depend on it.

**Window comparators.** Each comparator is bisected seven times from a bracket 37 mV below to 43 mV above its
ladder tap (14/56 and 42/56 of vdd), two copies at once, so that vwin.low_v and vwin.high_v are known to 0.6 mV.
Both ends of the bracket are checked first.

**Filter.** The admittance at vctrl is fitted, as a linear least-squares problem, to R in series with C1, both
beside C2, with a conductance across them. The fit must hold within 3 %, and C1 and C2 with acq high must agree
with acq low within 10 %. lpf.r, lpf.c1 and lpf.c2 come from acq low, and lpf.r_acq is the resistance that acq
adds. Above about 100 MHz the open bypass gate's capacitance makes the network depart from this form, so the
sweep stops there.

**Paths.** path.replica_s is ref_pfd less ref_ra, and path.divider_s is div less the ra edge that started its
count through tap and dclk, both at half supply and averaged over the edges after 1.5 ns. The divider path must
agree within 0.5 ps from edge to edge. path.trim_s is the delay from each rising tap edge, 0.62 ns after its code
change, to the next rising dclk edge. dclk is loaded by the gates that the divider puts on it, as in the reference
buffer's replica.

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

Results
-------

Schematic, wire 1. The tt and ss columns come from ``python3 benches/model.py --corner C --workers 2
--write-blocks tests/cases/blocks_C.json`` (ring and block jobs together, ``--blocks-only`` at ss), and the ff
column from the block jobs alone, ``python3 -m dectile.blockfigs --corner ff``. At tt the bench ran before the
window sweep was widened to 9 to 36 ps and before vhold was read from the transient. bias_start was run again
alone at tt with the present deck and gave the same figures, and detect_edges was not run again at tt. At ff
bias_start fails (doc/failures.rst), so its figures are not given, and the ring's isf_noise job fails too, so no
ff case file was written.

============================  ============  ==============  ==============  =========
figure                        job           tt              ss              ff
============================  ============  ==============  ==============  =========
cp.i_cp, code 0 (μA)          bias_start    13.7            15.4            not given
cp.i_cp, code 10 (μA)         bias_start    139.2           149.6           not given
cp.i_cp, code 15 (μA)         bias_start    197.9           205.4           not given
bias.settle_s (ns)            bias_start    219             294             not given
vhold.levels (V)              bias_start    0.200 to 0.500  0.190 to 0.475  not given
cp.offset_s (ps)              detect_edges  -2.78           -3.05           -2.34
cp.noise_white (A²/Hz)        pump_noise    6.8e-22         6.7e-22         7.0e-22
cp.noise_flicker (A²)         pump_noise    1.1e-16         2.7e-16         7.6e-17
pfd.reset_s (ps)              detect_edges  39.7            48.9            31.5
lpf.r (kΩ)                    filter_ac     2.056           2.482           1.639
lpf.r_acq (kΩ)                filter_ac     79.9            95.8            63.9
lpf.c1 (pF)                   filter_ac     0.511           0.610           0.414
lpf.c2 (fF)                   filter_ac     40.5            48.5            32.5
signdet.offset_s (ps)         detect_edges  -2.90           -3.26           -2.53
signdet.win_s (ps)            detect_edges  22.5            28.5            16.5
win, divider late (ps)        detect_edges  19.4            25.4            13.4
win, divider early (ps)       detect_edges  25.6            31.6            19.6
vwin.low_v (V)                detect_vwin   0.1752          0.1664          0.1839
vwin.high_v (V)               detect_vwin   0.5252          0.4989          0.5514
path.replica_s (ps)           path_delay    134.6           162.8           118.1
path.divider_s (ps)           path_delay    131.4           158.4           115.6
ring in path_delay (GHz)      path_delay    3.61            3.36            3.89
path.trim_s, code 0 (ps)      path_trim     56.8            74.7            44.1
path.trim_s, code 32 (ps)     path_trim     113.3           134.6           101.8
path.trim_s, code 63 (ps)     path_trim     168.2           191.4           157.2
refpath.jitter_white (s²/Hz)  ref_noise     1.6e-33         3.5e-33         7.4e-34
edge rms of ref_ra (ps)       ref_noise     0.44            0.67            0.30
============================  ============  ==============  ==============  =========

The sign detector's offset referred to the pins is -2.5 to -3.3 ps, against 0.1 ps at tt in the detector's own
testbench, whose pump starts from zero. With the pump at rest its steering gates load up and dn unequally, and up reaches the
arbiter about 2.7 ps ahead of dn at zero error. This is the same skew that sets the pump's static offset, and it
misses the detector's 2 ps budget. Most of the reference path's jitter comes from the ramp node ahead of the
ref_ra driver, whose slope is 3.5 V/ns. These are estimates from simulated sensitivities and device noise.

In the tt run the model stopped in model.evaluate, because the icp table (rtl/icp_table.svh) held no row for ratio 8,
so the bench exited with that message and no model.* figure, cold start or relock is given here. The loop mode
(``--loop``) has not been run.

CPU time in the same runs, from the ngspice analysis times of each job (seconds):

==============  ======  ======
job             tt      ss
==============  ======  ======
bias_start      33.2    35.0
pump_noise      0.1     0.1
filter_ac       0.0     0.0
detect_edges    107.1   130.0
detect_vwin     24.3    22.1
path_delay      24.8    24.8
path_trim       34.2    35.5
ref_noise       4.6     4.0
block jobs      228     252
ring jobs       677     485
==============  ======  ======

The whole bench took 15.1 CPU minutes at tt and 12.4 at ss (blocks only), model loading and the Python side
included, on a machine shared with other runs. The wider window sweep adds about 15 s to detect_edges.
