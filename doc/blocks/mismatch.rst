Mismatch bench
==============

Design
------

The mismatch bench measures the spread that device mismatch adds to the path skew that the trim must cancel, to
the offsets of the sign detector and the charge pump, to the thresholds of the window comparators and to the
order of the ring's bands, and then takes each seed as a die through cold start in the loop model with the logic.
It is one script, ``python3 benches/mismatch.py``, which is the signoff bench ``mismatch`` and runs once for each
corner. Standalone it takes ``--corner C``, ``--out FOLDER`` (default build/mismatch/CORNER) and ``--workers N``
(default 3).

Every device in circuits/ carries a threshold offset delvtrand of mismatch times a gaussian of sigma 30 mV over
the square root of its fin count. The bench sets mismatch = 1 and replaces the seed of the corner's header
(spice.Setting.with_params), so the draw of each seed is fixed by ``.option seed``. It loops over the seeds 1 to
30 itself. Each seed is one job in a pool of worker threads, and a job runs its three decks one after the other in
its own folder (seedNN/path, seedNN/decide and seedNN/bands), so a worker never holds more than one ngspice
process.

Before the seeds, the three decks run once with mismatch off. Their results are printed as the nominal figures,
their operating points give every seed's deck .nodeset lines, and the detector's flip, the pump's offset and the
comparators' thresholds centre the seeds' brackets. The pfd's nodes are pinned by .ic from the same operating
point, because its two flip-flops are bistable at DC and a seed's operating point could otherwise hold dn high.
seeds.json in the run folder keeps every seed's results.

A failed run, a decision that does not turn inside its bracket, a record that cannot be read or a figure that
cannot be computed ends the bench with a non-zero exit and a message that names the seed. A path or decide run
that stops with a time step too small under trap is run once more with gear and a maximum step of 1 ps, in a
folder of its own below the seed's, and gear_reruns counts those runs. At ff most path runs need it, because
trap stops at the edges of the sources and of ra there.

Decks
-----

The decks are plain ngspice files under benches/mismatch, which include the cells from circuits/ and are filled in
by the bench with the corner's header and cells. Every clock comes from a source through 200 Ω, and every block
is loaded by its next stage.

=========  ==================================================================================================
deck       contents
=========  ==================================================================================================
path.sp    One transient of 1.03 ns. The refbuf is driven by one reference edge with 15 ps edges. ra is driven
           at 4 GHz by a source with the 40 ps edge of a starved stage through copies of the ring's fixed
           stages f1 and f2, and carries f3 with the first starved stage's gates, the open raswitch and a copy
           of the vco's tap buffer. tap drives the outbuf with its 20 fF root and the trim. dclk carries the
           divider counter's clock gates and a copy of the divider's output gate, whose enable is low over one
           dclk edge only. ref_pfd and div carry the pfd's input gates, ref_pfd also the sign detector's clock
           gates. The trim code is 0 from the start, 64 from 0.16 ns and 127 from 0.5 ns, so that every change
           turns loads on and settles within a few picoseconds.
decide.sp  The pfd, the sign detector and the pump at code 10 (5 μA into ib, its output held at half supply
           through a current sense), and two vwin copies, one near each threshold. Each run starts from the
           operating point, with one reference edge and one divider edge, and one falling edge of the
           comparators' clock, and lasts 0.24 ns. A control loop makes 7 runs: two probes of the pump's charge
           at the ends of the comparators' brackets, then five steps of bisection of the detector's error and
           of both comparator levels at once.
bands.sp   The vco at DC, with its ring held by a 0 V source on node r1, ib_vco from a current source (38,
           28.5 and 51 μA at tt, ss and ff, from the vco page) and two DC sweeps of the band code, at 16/56
           and 40/56 of vdd. The stage current is read from a copy of a starving pmos (40 fins) on node pb.
=========  ==================================================================================================

The tap buffer, the fixed stages and the divider's output gate are copies of the cells' devices, with the same
types, fins and mismatch, because the ring and the divider's count would take most of a seed's CPU time. The copies
therefore add the same spread as the cells' own devices. The divider's counter loads dclk with lumped gates, as in
the trim bench, without mismatch. ref_ra rises between a rising and a falling ra edge at every corner. Where the
two met across the open switch, the replica moved and ngspice stopped with a time step too small.

Measurements
------------

**Skew.** The divider path is div less the ra edge ahead of the timed tap edge at code 64, and the replica is
ref_pfd less ref_ra, both from rising edges at half supply. The skew is the divider path less the replica, as in
the refbuf bench. skew_mean_ps and skew_sigma_ps are the mean and the sample standard deviation over the seeds.

**Trim range and cover.** Each code is timed from the first tap edge at least 0.14 ns after its change (code 0 on
the first edge) to the next dclk edge. A seed's low range is the delay at code 64 less that at code 0, and its
high range the delay at code 127 less that at code 64. trim_range_low_ps and trim_range_high_ps are the smallest
of each over the seeds. A negative skew (the divider path short) needs codes above 64, so

    trim_cover = min(trim_range_high_ps / (3 σ − mean), trim_range_low_ps / (mean + 3 σ))

with the skew's mean and σ, and a side with nothing to cancel is left out.

**Sign detector.** The error is div less ref_pfd as set at the sources, positive when div is late. At tt the error
at the pins differs from it by under 0.08 ps. The decision is read from the detector's held node ahead of its
retiming at the end of the run, high when up rose first. The bisection covers 12 ps either side of the nominal
flip in five steps, and the two probes add two decisions, which gives the flip to 0.75 ps. A seed whose decisions
do not turn inside that bracket fails. sign_offset_3sigma_ps is the largest offset at three sigma with the mean
included, the size of the mean plus 3 σ.

**Pump offset.** Each run integrates the current into the held output over the whole run, which covers the pump's
pulse and its recovery from rest. The two probes lie 5 ps either side of the nominal offset, and the static offset
is the error at which the line through their charges crosses zero, extended where it lies outside them. The
bisection's runs are not used, because near the detector's flip the arbiter's decision kicks up and dn, which moves
the charge by a few hundredths of a femtocoulomb, as much as half a picosecond of error. A charge that rises by
less than 30 μA or more than 400 μA against the error fails the seed.

**Window comparators.** Each comparator is decided at the two ends of a bracket 48 mV below to 52 mV above its
nominal threshold and then bisected in five steps, which gives it to 3.1 mV. The offsets are taken against the
nominal thresholds. The comparators' result latches rest on their balance point at the operating point without
mismatch, so each seed's .nodeset lines put them in one of their states, which every decision overrides.
vlow_clear and vhigh_clear are the distances at three sigma from vsearch (19/56 of vdd) down to the low
threshold's mean plus 3 σ, and from the high limit of the control range (40/56 of vdd) up to the high
threshold's mean less 3 σ.

**Band order.** The stage current of each band is the mean of its two control voltages. band_step_min is the
smallest step between adjacent bands over all seeds, in units of that seed's mean step, so that 1 is a nominal
step and a negative value a band DAC that is not monotonic, and band_step_min_seed and band_step_min_band give the
seed and the lower band of the pair. band_overlap_min is the smallest overlap of adjacent bands over the control
range, as a share of the narrower band, and band_nonmonotonic_seeds and band_overlap_short_seeds count the seeds
with a negative step and with an overlap under 0.25. The frequency follows the starving current, because the ring's
stages are copies of that current, so these are estimates in current and not in frequency. The ring's own
mismatch scales every band of a seed alike and does not change their order.

Results
-------

Schematic, wire 1, from ``python3 benches/mismatch.py --corner C --workers 2`` on the circuits of commit bc9f60a
(seven-bit trim, release block, shared pfd reset, damped pump), run at tt, ss and ff at once, mismatch = 1, seeds
1 to 30.

==========================  ========  ========  ========  ==============================
figure                      tt        ss        ff        budget
==========================  ========  ========  ========  ==============================
skew_mean_ps                -3.08     -4.11     -2.56
skew_sigma_ps               1.72      2.31      1.33
trim_range_low_ps           22.05     23.73     22.14
trim_range_high_ps          21.82     23.40     22.01
trim_cover                  2.64      2.12      3.36      min 1
sign_offset_mean_ps         0.02      0.23      -0.11
sign_offset_sigma_ps        1.01      1.35      0.72
sign_offset_3sigma_ps       3.03      4.27      2.27      under 2
pump_offset_mean_ps         0.52      1.78      -0.35
pump_offset_sigma_ps        1.23      1.66      1.04
pump_offset_3sigma_ps       4.19      6.76      3.46
offset_diff_3sigma_ps       3.96      6.00      2.85      under 8 (2 ps of kick over 4 pulses)
pump_probe_moves            0         0         0
vlow_offset_mean_mv         -0.19     0.13      -0.08
vlow_offset_3sigma_mv       23.28     30.09     22.03
vlow_clear_3sigma_mv        39.36     29.12     43.63     above 0
vhigh_offset_mean_mv        1.48      1.48      0.85
vhigh_offset_3sigma_mv      27.23     29.48     26.02
vhigh_clear_3sigma_mv       11.79     7.67      14.25     above 0
band_step_min               -1.49     -1.15     -1.78     above 0
band_step_min_seed          5         5         5
band_step_min_band          15        15        15
band_overlap_min            -0.52     -0.36     -0.63     0.25
band_nonmonotonic_seeds     15        10        16
band_overlap_short_seeds    11        7         12
gear_reruns                 2         0         23
cpu_min                     3.24      4.04      3.87      8
==========================  ========  ========  ========  ==============================

trim_cover is 2.64, 2.12 and 3.36 at tt, ss and ff, so the seven-bit trim's range of about 22 ps each side of
code 64 covers the mean skew with three sigma of mismatch at every corner (the row trim_cover needs 1). The skew's
sigma is 1.3 to 2.3 ps, less than half of the 3.2 to 4.9 ps of the six-bit design, whose trim loaded its tap with
larger gates.

The sign detector misses the plan's 2 ps at three sigma at every corner, with 3.03, 4.27 and 2.27 ps. Its mean is
now within 0.25 ps of zero, so what is left is its spread of 0.7 to 1.35 ps (one sigma). What matters to the trim
search is the pump's offset less the detector's, which the search divides by its four blanked pulses. Its size at
three sigma is 3.96, 6.00 and 2.85 ps, or 1.0, 1.5 and 0.7 ps of kick, under the 2 ps that the trim search may
give to offsets. The pump's own offset spreads by 1.0 to 1.7 ps (one sigma), against 7 to 12 ps before the pump
was redesigned, and no seed's probes had to move (pump_probe_moves 0), so every offset lies between its two probes
5 ps apart and none is extrapolated.

The low comparator keeps 29 to 44 mV from vsearch at three sigma, and the high comparator 7.7 to 14.3 mV from the
high limit of the control range.

The band DAC is not monotonic under mismatch. 15, 10 and 16 of the 30 seeds have a negative step at tt, ss and ff,
the worst being -1.5 band steps from band 15 to band 16 in seed 5 at every corner, and 11, 7 and 12 seeds have an
overlap under 0.25 of a band (down to -0.63, a gap). The band DAC is unchanged by this work.

Without mismatch
----------------

The nominal figures of the same runs against the model bench's, as written to tests/cases/blocks_C.json by the
run of the same commit (Model bench):

======================  =======  =======  =======  =======  =======  =======  ============
figure                  tt       ss       ff       model                      model job
                                                   tt       ss       ff
======================  =======  =======  =======  =======  =======  =======  ============
replica (ps)            81.44    101.88   69.20    81.54    102.02   69.06    path_delay
divider path (ps)       79.12    98.74    67.06    78.93    98.69    66.89    path_delay
skew (ps)               -2.32    -3.14    -2.14    -2.61    -3.34    -2.17    path_delay
trim range low (ps)     23.19    24.99    23.07    23.12    25.02    23.17    path_trim
trim range high (ps)    22.79    24.60    22.97    22.85    24.61    22.96    path_trim
detector flip (ps)      -0.23    -0.05    -0.23    -0.37    -0.36    -0.38    detect_edges
pump offset (ps)        -0.52    0.89     -0.43    -0.72    0.40     -0.86    detect_edges
vlow threshold (V)      0.1750   0.1663   0.1838   0.1752   0.1664   0.1839   detect_vwin
vhigh threshold (V)     0.5375   0.5107   0.5644   0.5377   0.5108   0.5646   detect_vwin
======================  =======  =======  =======  =======  =======  =======  ============

The skew agrees with the model bench's path_delay within 0.3 ps, the trim ranges within 0.1 ps and the window
thresholds within 0.2 mV. Both benches now time the replica from ref_ra to ref_pfd with the release block on
ref_pfd, so the difference of 1.0 to 1.3 ps that the six-bit design left between them is gone. The detector's flip
lies within 0.35 ps and the pump's offset within 0.5 ps of the model bench's detect_edges, whose sweep about
zero moves in steps of 0.7 to 1.7 ps. Here each figure comes from single comparisons from rest, there from a sequence at a
period of 1.5 ns.

Dice
----

A die is not a corner, so after the seeds the bench takes each seed as a die and runs it through cold start in the
loop model with the logic (model/dice.py, model/dice_cosim.py). A die's block figures are the corner's figures
from the model bench, moved by what the seed's decks give against the same decks without mismatch:

=================================  ========================================================================
figure of the die                  taken from
=================================  ========================================================================
ring.f_low, ring.f_high            each band's value times that band's stage current over the nominal
                                   current, at the low and the high end of the control range
ring.curves                        each point times the band's current ratio, taken straight between the
                                   two ends of the control range
path.divider_s, path.replica_s     the seed's divider path and replica less the nominal ones
path.trim_s                        the seed's trim delay less the nominal one at the codes measured (lowest,
                                   mid and highest), straight between them
cp.offset_s                        the seed's pump offset less the nominal one
signdet.offset_s                   the seed's detector flip less the nominal one
vwin.low_v, vwin.high_v            the seed's thresholds less the nominal ones
=================================  ========================================================================

Only differences are carried over, because the decks' nominal figures differ from the model bench's by up to
1.3 ps (Without mismatch). The ring's frequency follows its stage current because the ring's stages are copies of
it. Every other figure of the die, the realignment's β and kick among them, is the corner's.

The corner's figures are read from tests/cases/blocks_C.json, which the logic bench reads as well. The model bench
writes that file with ``python3 benches/model.py --corner C --blocks-only --write-blocks tests/cases/blocks_C.json``,
names itself in its about line and stores circuits_sha256, the SHA-256 over the names and contents of
``circuits/*.sp`` taken before its measurement. When that digest differs from the present circuits, or the file is
missing, names another generator or another corner, the bench fails with that command in its message. The seeds'
figures are then still printed.

Each die is reset, given its ratio and enabled, as in the model bench's cold start, and runs until lock rises, the
logic enters fail or 2500 reference cycles pass. The cycle model's seed is the die's seed. All 270 pairs of 30 dice
and the ratios 8 to 16 run in one simulator process on one Verilator build. A pair calibrates and locks when lock
rises within 5 μs of the enable with cal_err low, and the loop model is in lock over the 20 cycles that follow, as
the model bench judges it (every PFD error within ±10 ps and the mean period within 0.1 %).

At N = 16 the kick d is the jump of the ring edge at the balance of the cycle model (cycle.balance) for the band,
trim and icp codes on which the logic ended, and the spur is 20 log10(f_out d) at f_out = 4 GHz. Every die whose
trim search ended (lock rose with cal_err low) gives a spur, also when the loop model is out of lock, so that a
die that fails for another reason does not leave the spur figures. The spur is an estimate from the model: it
takes the offsets from single comparisons from rest and the kick of a linear switch, and no transistor loop runs
on these dice.

A pair that does not calibrate and lock is logged with the logic's state and cause. Where the die's band table
cannot give N f_ref over the control range, because every band starts above it, every band ends below it, it lies
in a hole between bands, or the band found misses it while others reach it, the log names the band DAC with the
frequencies. A pump offset beyond the detector's window is named as well, because acquisition then settles with
win high and times out.

=========================  =================================================================================
figure                     meaning
=========================  =================================================================================
dice_pairs                 pairs run, 270
dice_locked                pairs that calibrate and lock (row dice_locked, 270)
dice_spur_count            dice with a spur at N = 16
dice_spur_worst_dbc        highest spur over those dice (row dice_spur, at most -35 dBc)
dice_spur_median_dbc       median spur
dice_kick_worst_ps         largest kick size, and dice_kick_median_ps its median
dice_spur_over_35          dice above -35 dBc
dice_coldstart_worst_us    longest cold start of the pairs that lock
dice_cpu_min               CPU time of the step, the Verilator build included
=========================  =================================================================================

The run folder keeps dice/dice.json (every die's block figures), dice/pairs.json (each pair's outcome and each
die's band DAC current against the nominal one) and the cocotb run under dice/cosim. The step can be run again on
a bench run's seeds with ``python3 -m model.dice FOLDER/seeds.json --corner C --out FOLDER2``, and ``--base PATH``
reads other corner figures with the same checks.

Dice results
------------

The step ran at every corner in the runs above, on tests/cases/blocks_C.json of commit bc9f60a (digest checked).
It is the model with the logic on the schematic's block figures at wire 1.

=========================  ========  ========  ========  ===========
figure                     tt        ss        ff        row
=========================  ========  ========  ========  ===========
dice_locked                266       265       259       270
dice_spur_count            30        27        29
dice_spur_worst_dbc        -47.80    -45.88    -50.46    at most -35
dice_spur_median_dbc       -58.37    -52.63    -58.03
dice_kick_worst_ps         1.02      1.27      0.75
dice_kick_median_ps        0.31      0.58      0.31
dice_spur_over_35          0         0         0
dice_coldstart_worst_us    3.56      3.52      3.66      at most 5
dice_cpu_min               0.62      0.64      0.60      3 (plan)
=========================  ========  ========  ========  ===========

Every die whose trim search ended keeps its spur at N = 16 at -45.9 dBc or below, and its kick within 1.3 ps. The
worst are die 3 at tt (kick +1.02 ps at trim 86), die 12 at ss (+1.27 ps at trim 86) and die 27 at ff (-0.75 ps at
trim 62). Against the six-bit design's step at tt (worst -31.4 dBc, 3 dice above -35 dBc, 187 pairs locked), the
offsets no longer hold dice out of lock, and the pairs that fail are all cal_err (range) in the band search:

======  =======  =============================================================================================
corner  die, N   cause
======  =======  =============================================================================================
tt      1, 8     every band starts above 2.0 GHz, band 0 at 2.035 GHz
tt      26, 8    every band starts above 2.0 GHz, band 0 at 2.097 GHz
tt      20, 12   3.0 GHz lies in a hole of 139 MHz between band 7 (to 2.866 GHz) and band 8 (from 3.005 GHz)
tt      23, 10   band 3 ends at 2.472 GHz and misses 2.5 GHz, which band 4 reaches
ss      8, 9     band 7 spans 2.295 to 2.611 GHz and misses 2.25 GHz, which bands 4 to 6 reach
ss      23, 15   3.75 GHz lies in a hole of 123 MHz between band 15 and band 16
ss      9, 16    band 23 ends at 4.029 GHz and band 24 starts at 4.001 GHz, an overlap of 28 MHz
ss      13, 16   the top band ends at 4.015 GHz
ss      16, 16   band 19 ends at 4.009 GHz and band 20 starts at 3.988 GHz
ff      1, 8     every band starts above 2.0 GHz, band 0 at 2.246 GHz
ff      11, 8    every band starts above 2.0 GHz, band 0 at 2.029 GHz
ff      12, 8    every band starts above 2.0 GHz, band 0 at 2.131 GHz
ff      18, 8    every band starts above 2.0 GHz, band 0 at 2.145 GHz
ff      26, 8    every band starts above 2.0 GHz, band 0 at 2.318 GHz
ff      26, 9    every band starts above 2.25 GHz
ff      8, 11    band 7 spans 2.828 to 3.231 GHz and misses 2.75 GHz, which bands 4 to 6 and 8 reach
ff      20, 13   3.25 GHz lies in a hole of 196 MHz between band 7 and band 8
ff      9, 11    band 7 ends at 2.755 GHz and band 8 starts at 2.738 GHz
ff      16, 16   band 11 ends at 4.021 GHz and band 12 starts at 4.034 GHz
ff      25, 10   band 7 ends at 2.550 GHz and band 8 starts at 2.481 GHz
======  =======  =============================================================================================

The log's own band DAC note names the cause of every pair but six: ss dice 9, 13 and 16 at N = 16, and ff dice
9 (N = 11), 16 (N = 16) and 25 (N = 10). For those the log gives cal_err (range) alone, and the bands in the table
are read from the dice's band tables in dice/dice.json. In each the target lies within a few tens of MHz of the end
of the band found, with no band that holds it well inside the control range. How the range flag then rose in the
cycle model was not traced. Every failing pair is a die whose band DAC is out of order or overlaps too little under
mismatch, which the band DAC as built does not correct.

Run time
--------

cpu_min is the bench's own CPU time with its ngspice processes, 3.24, 4.04 and 3.87 minutes at tt, ss and ff
against the 8 minutes planned for the bench a corner, with the three corners and one loop bench run (8 ngspice
processes) sharing the machine's 8 cores. The dice step took 0.60 to 0.64 CPU minutes of it. At ff 23 of the 30
path runs stopped under trap and were run again with gear at 1 ps, and 2 at tt.

Not covered
-----------

The bench does not cover the mismatch of the divider's counter (its dclk load is lumped), of the pulse generator,
the bias block, the realignment switch's β or the ring's frequency itself, and it runs at wire 1 only and at the
three corners, not at their crossings. The trim range is taken at codes 0, 64 and 127, so the monotonicity of the
trim table under mismatch is not checked. The window threshold of the sign detector (win) is not measured. The
band order is a DC estimate with an ideal ib_vco of the corner's typical value. The offsets are those of single
comparisons from rest. Their effect on the spur is estimated by the dice in the model. The loop bench runs on
transistors without mismatch, and the die bench (Loop bench, One die on transistors) runs one die of the loop's
own deck with mismatch, outside CI. At ff a single comparison from rest with div more than about 7 ps late ended up's pulse before dn had
risen in two of six seeds tried, and the detector then read the wrong sign, which the same comparison 0.75 ns after
another one did not show. The runs therefore stay within 12 ps of the flip and 5 ps of the pump's offset, and
whether the pfd does this at the reference period was not checked.
