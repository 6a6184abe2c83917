Loop bench
==========

Design
------

The loop bench closes the whole loop in ngspice at one corner. A whole transistor settle takes far more than the
CPU that a corner's bench may use, so the bench makes the two runs that the specification allows in its place: a
settling run with the ring and the divider as behavioural stand-ins fitted at that corner, and ten reference
cycles with every block on transistors, started in lock from the settling run's state. It is the second half of
``python3 benches/model.py --loop --corner C`` (signoff bench ``loop``), which first measures the block figures,
runs the loop model and the logic's cold start, and then calls benches/loop.py with the band, trim and icp codes
of that cold start and the model's balance vctrl (model.cycle.balance). Every run is at N = 16 (4 GHz) with
realignment on, and every reference edge comes from a source through 200 Ω with 15 ps edges. The run folder is
build/model/CORNER/loop, or loop/ below signoff's folder.

All decks of the bench set rshunt to 10 GΩ, which gives the dynamic nodes of the divider and the pfd a DC path
(under 70 pA of leakage), and use the KLU solver. At tt KLU took the same time points and iterations as the
default solver over 5 ns of the settling deck, with vctrl within 1 μV, in 60 % of the CPU time.
Every deck integrates with trap. When trap stops the settling run with a time step too small, the bench runs it
once more under gear in the folder settle_gear and prints gear in the run table's settling line, because at tt
the deck of the present circuits stopped at 104.5 ns on the reference buffer's input node under trap and ran
through under gear (Design failures, Settling run stopped at tt under trap).

Settling run
------------

**Rest state.** The bias, the pump and the filter run alone for 100 reference periods with vctrl held at the
preset through 1 kΩ, and the ring's input diode in place of the ring. Their node voltages at the end, and the
current and voltage of that diode, are kept.

**Stand-in fit.** The ring and divider stand-ins (benches/behavioural/vco.sp and divider.sp, see Behavioural
stand-ins) run behind the transistor reference buffer, pulse generator, switch, trim, output buffer and pfd
(benches/loop_standin.sp). The ring's frequency law is the line through the model's frequency and gain of the
found band at the preset, its pull is set for realign.n16.beta within 0.01 from reference edges placed 5 ps early,
on time and 5 ps late, and the divider's gate delay closes the ra-to-div path to path.divider_s plus the trim
offset.

**Run.** The whole deck (benches/loop_settle.sp) has the stand-ins in place of the ring and the divider and every
other block on transistors. It starts from an operating point with the rest state, the preset vctrl on the filter
and the stand-in ring at the top of its wave pinned by .ic, and div_rst falls at 0.5 ns. The first reference edge
is placed 30 ps after the first divider edge that the fit predicts. The largest time step is 2 ps. The run goes
through a pipe, which stops it after 30 cycles and every 2 cycles after that to test lock, up to 50 cycles. The
limit keeps the whole bench near its CPU budget.

Lock means that every divider edge of the last 20 reference cycles lies within ±10 ps of the reference edge at the
pfd, that the mean output period over them is T_ref / 16 within 0.1 %, and that the per-cycle mean of vctrl moves
by less than 0.05 mV a cycle over them (a least-squares slope). At the end the state of the pulse generator, pump,
filter and bias and of the top-level nets is read 0.4 ns before the last reference edge.

Transistor runs
---------------

Every block is on transistors (benches/loop_transistor.sp), and each run lasts ten reference cycles at a largest
time step of 1 ps. The nodes that carry state are pinned by .ic without uic, so that the operating point solves
the rest:

* the bias, pump, filter and pulse generator from the settling run's state, with the filter and pump nodes that sit
  at vctrl moved to the run's vctrl,
* the ring, trim and output buffer from a ring-alone run (benches/loop_ring.sp) at the run's vctrl, taken at the
  phase that puts the ring's next ra edge on the first ref_ra edge,
* the divider and the pfd in reset, with div_rst falling 20 ps after the first divider edge expected from the
  settling run, so that the count starts on a known edge.

A ring-alone run at the settling run's final vctrl gives the transistor ring's frequency there. The two plain runs
are placed 3 mV below and above the vctrl at which the transistor ring runs at the model's balance frequency. A
twin of the high run carries a reference step of 5 ps on its fourth edge (see Step response and the model). The
three runs go side by side. When the two plain runs drift the same way, the balance is extrapolated from their
drifts and a third plain run is placed beyond it, as far from it as the nearer run lies on its own side and at
least 1.5 mV away. The balance is then taken between the third run and the nearer one.

For each run the bench takes the divider-less-reference error at the pfd in every cycle, the output edges between
divider edges, and the mean of vctrl over every reference period. The drift is the least-squares slope of those
means over the cycles after the first three, and the spur and the supply power are taken over the same cycles from
the clkout edges and the supply current (dectile/measure.py).

Figures
-------

================  ==========================================================================================
figure            source
================  ==========================================================================================
locked            1 when the settling run meets the lock criterion and every transistor run counts exactly 16
                  output cycles between divider edges with one divider edge per reference edge, and the step
                  response has the right sign (the first response is negative and vctrl falls)
spur_dbc          plain transistor runs: the reference-frequency phasor of the output's time error, interpolated
                  to zero drift of vctrl between the two runs that bracket it; fails when no two runs do
power_mw          plain transistor runs: supply power interpolated to zero drift in the same way
step_error_pct    twin less high run, cycle by cycle after the step, against model.cycle.step_response from the
                  model's balance moved by the plain run's offset from the transistor centre and from the plain
                  run's first error; the largest difference in percent of the 5 ps step
cpu_min           the whole command's CPU, the model part and every ngspice process included
================  ==========================================================================================

A figure that cannot be given (spur_dbc and power_mw without a bracket) is left out of the printed figures and
its reason is printed on stderr, so that its row finds no value and fails while the other figures of the corner
stand. A failed simulation or measurement fails the whole command. The run table, with each run's figures and the CPU by
stage, is printed on stderr by benches/model.py and on stdout by ``python3 benches/loop.py``, which repeats the loop
part from a blocks.json and given codes.

Results
-------

Schematic, wire 1, from ``python3 benches/model.py --loop --corner C --workers 2`` run once at each corner on the
circuits of commit bc9f60a, with the block figures that the same command measured, the three corners at once on the
8 cores (the tt run again after the settling run's rerun under gear was added). Errors are the divider edge less the
reference edge at the pfd.

============================================  ============  ============  ============
figure                                        tt            ss            ff
============================================  ============  ============  ============
band, trim and icp codes (logic cold start)   18, 67, 11    24, 72, 15    16, 66, 9
preset vctrl, the model's balance (V)         0.3443        0.2232        0.3117
settling run                                  locked at 30  locked at 30  locked at 30
                                              cycles, gear  cycles        cycles
worst error, last 20 cycles (ps)              -0.66         1.34          -2.11
vctrl drift, last 20 cycles (mV a cycle)      0.0236        0.0184        0.0008
vctrl at the end (V)                          0.3499        0.2263        0.3167
plain runs, start (V)                         0.3379,       0.2247,       0.3057,
                                              0.3439        0.2307        0.3117
plain runs, drift (mV a cycle)                +0.118,       +0.000,       +0.290,
                                              -0.424        -0.235        -0.274
balance (V)                                   0.3383        0.2242        0.3074
realignment kick at the balance (ps)          3.15          2.80          1.88
locked                                        1             1             1
spur_dbc                                      -37.99        -39.01        -42.47
power_mw                                      0.750         0.713         0.892
step_error_pct                                12.4          14.9          10.0
cpu_min, whole command                        45.1          38.3          39.6
============================================  ============  ============  ============

Every transistor run counted exactly 16 output cycles in every period at every corner, and the two plain runs
bracketed the balance at every corner. The CPU of the loop part was 0.9 minutes for the rest state, 1.1 to 2.1 for
the stand-in fit, 7.1 to 8.0 for the settling run, 0.6 to 0.8 for the ring alone and 5.9 to 6.8 for each transistor
run, and the model part took the rest. At tt the settling run first stopped under trap at 104.5 ns and ran again
under gear, and the stopped run's CPU is in the whole command's figure.

spur_dbc, power_mw and the kick at the balance are the ten-cycle estimate: each comes from the plain transistor
runs, ten reference cycles each, interpolated to zero drift of vctrl between the two runs that bracket the balance.
They are not the figures of a settled loop, and no transistor loop with realignment on was run here until it
settled.

The kick at the balance is 3.15, 2.80 and 1.88 ps, while the model's balance for the same codes and the case files
(model.dice.balance_kick) gives -0.65, -0.38 and -0.36 ps. At β = 0.66 the difference is 1.2 to 2.0 ps of skew
between the transistor loop and the model's block figures at the code found, whose source was not traced in these
runs.

Step response and the model
---------------------------

The transistor step response is the twin run less the high plain run, and the model's is
model.cycle.step_response() from the same offset against its own balance. In the cycle of the step the switch
takes back part of the step at once, because ref_ra moves with it, and that first cycle sets step_error_pct at
every corner. The model takes back β (0.66). The transistor loop took back 0.78 at tt, 0.81 at ss and 0.76 at ff,
and the later cycles stay within 0.2 ps of the model's.

The switch is not linear over the span that the runs cover. From the ring's edges around each realignment in the
transistor runs, with the free edge extrapolated from the three periods before it, an edge that would come before
ref_ra is held back by 0.85 to 1.0 of its lead (leads up to 7 ps were seen), while one that would come after it is
pulled forward by about half its lag and by no more than 3.6 ps at tt and 3.9 ps at ff. The fit over -5, 0 and
+5 ps averages the two sides to β = 0.66. The step's later reference makes the edge earlier at ref_ra. On the high
run the stepped edge came 2 to 7 ps early, on the held side. On the low run at ff it came 7 ps late, on the
saturated side, where the switch took back only 0.19 of the step and the step error was 46.5 % (Design failures,
Step response on the saturated side of the switch).

Whole transistor settle
-----------------------

``python3 benches/settle.py --corner C`` (``make settle CORNER=C``) runs every block on transistors until lock or
150 cycles, at a largest step of 1 ps. It starts from the state of the loop bench's settling run with the
stand-ins, as the transistor runs do, with vctrl moved back to the model's balance and the reference edge 30 ps
ahead of the divider edge, and it tests lock as the settling run does. With no --blocks it measures the block
figures itself in build/settle/CORNER/model and takes the codes from the logic's cold start, as the loop bench
does. Its run at tt is recorded in the README.

One die on transistors
----------------------

``python3 benches/die.py --seed K --corner C`` (``make die SEED=K CORNER=C``) runs the loop bench with mismatch
on (mismatch = 1 and ``.option seed`` K) from the band, trim and icp codes that the logic's cold start reaches in
the model for the same die, and sets the model's kick and spur for that die beside the transistor loop's. The run
folder is build/die/C_seedK, and die.json in it keeps every figure below.

ngspice draws the threshold offsets of a seed one device after the other in the order of the deck's instances, so
the same seed gives another die in a deck with other instances. The die is therefore the draw of the transistor
runs' deck (benches/loop_transistor.sp around circuits/dectile.sp), and every run that measures it is a run of that
deck with only its source levels changed. Seed K of this deck is another die than seed K of the mismatch bench's
decks. The rest state, the stand-in fit, the settling run and the ring-alone runs draw dice of their own, and they
only set the state that the die's runs start from.

The bench runs in this order:

1. The corner's block figures (tests/cases/blocks_C.json, refused when their digest does not match
   ``circuits/*.sp``) go through the logic's cold start at N = 16 in Verilator against the cycle model, as the
   mismatch bench's dice do. Its band and icp codes, with the trim at mid code 64, set the loop bench's rest state,
   stand-in fit and settling run.
2. A probe run of the die's deck starts from the settling run's state as a plain run does, with ra_en and cp_en
   low, for four reference cycles at a largest step of 1 ps. The pulse generator still realigns the first edge,
   after which the switch stays open and the filter holds vctrl. The divider path is each divider edge less the ra
   edge ahead of it, the replica each ref_pfd edge less the ref_ra edge ahead of it, as in the mismatch bench, each
   the median over the run, and the skew is their difference at the run's trim code. The ring's frequency is the
   mean over the ra edges from 1 ns after the first reference edge, at the mean vctrl over the same span.
3. The die's figures in the model are the corner's with path.divider_s set to path.replica_s plus the die's skew
   at mid code, and with the ring's frequencies scaled by the die's frequency over the model's at the probe. The
   logic's cold start with them gives the codes. The band DAC's mismatch moves the bands apart, so the band that
   the logic chooses is probed in the same way, at the chosen trim and the model's balance for it, and the die is
   calibrated again with that band's own scale. This repeats, up to three calibrations, until the logic ends in a
   band that has been probed.
4. The transistor runs are the loop bench's at the final codes, with the two plain runs 3 mV either side of the
   vctrl at which the probe of the final band puts the die's ring at the model's balance frequency. The ring-alone
   runs only give the ring's starting phase, because their ring is another draw.
5. The model's estimate is model.cycle.balance at the final codes with the die's figures, as the kick and as
   20 log10(f_out · kick), as the mismatch bench gives them. It is given again with the pump's offset replaced by
   the transistor loop's pfd error at its balance (the mean error over the cycles after the first three,
   interpolated to zero drift as the spur is), so that the realignment model meets the transistor loop on the same
   skew and the same static error.

The ring's current reference in the bias (its amplifier, gvcf and the copy that gives ib_vco) is left out of the
state that the die's runs pin, so that the operating point solves it for the die's own offsets. Pinned from the
settling run's draw, it relaxed through its 4 pF and the ring's 40 pF input filter, and the ring's period crept by
1.2 % over one probe run of seed 3 at tt (schematic, wire 1). With the reference free, the period held within
0.06 % over the same run.

The comparison is therefore the model's kick against the transistor loop's on one die, each with the die's own
measured skew. It does not repeat the mismatch bench's estimate for its die K, which has other offsets, and the
model does not know the die's pump and detector offsets, which the transistor loop carries and which move its
balance and the trim search's end.

The bench prints the run table on stdout, then each figure as ``name = value``. A figure that a failed stage did
not reach is left out, and the failure is printed with it. The exit status is 1 unless the transistor runs give a
spur.

=======================  ===================================================================================
figure                   source
=======================  ===================================================================================
skew_ps                  probe at mid code: divider path less replica, with divider_ps and replica_ps
band, trim, icp          the logic's last cold start in the model with the die's figures, after ``rounds``
                         calibrations
ring_scale               the die's ring over the model's, from the probe of the final band
final_skew_ps            the probe of the final band at the final trim, beside final_model_skew_ps, the model's
                         skew there (the die's skew at mid code plus the trim table's offset)
model_kick_ps            model.cycle.balance at the final codes with the die's figures, and model_spur_dbc
transistor_spur_dbc      the loop bench's spur_dbc of the die's transistor runs, with transistor_kick_ps
transistor_error_ps      the transistor loop's mean pfd error at its balance
model_at_error_kick_ps   the model's kick at the final codes with that pfd error as the pump's offset, and
                         model_at_error_spur_dbc
transistor_locked        the loop bench's locked figure, whose settling run is another draw, with
                         transistor_step_error_pct and transistor_worst_error_ps, the largest pfd error of the
                         transistor runs after their first three cycles
model_locked             1 when the model's last cold start locks, with model_coldstart_us
cpu_min                  the whole command's CPU, the model's cold starts included
=======================  ===================================================================================

Runs
~~~~

``make die SEED=3 CORNER=tt`` ran once on the circuits of commit bc9f60a with the case file of the same commit,
on three ngspice processes (schematic, wire 1). Seed 3 is the die with the worst model spur at tt in the mismatch
bench's dice (-47.8 dBc). The run ended after the probe at mid code, with the exit status 1 and this failure: the
die's ring ran at 2.875 GHz at band 18 and 0.3436 V, 0.719 of the model's, so with every band scaled by that ratio
the top band ends at 3.993 GHz and the logic's cold start in the model ends in cal_err (range) at N = 16. The
die's skew at mid code was -4.04 ps (divider path 80.02 ps, replica 84.06 ps). A ring 28 % slow lies within the
spread of the band DAC's current under mismatch that the mismatch bench shows (its dice have DAC currents from
-21 % to +24 % of the nominal one at tt), so this die fails for the band DAC, as some of its own dice do at the
ends of the range. It took 12.0 CPU minutes.

The same command ran once more with the seed of the next worst model spur at tt (14, -48.5 dBc), on two ngspice
processes:

=============================  ==========================================================
figure                         seed 14, tt
=============================  ==========================================================
skew at mid code (ps)          +0.16 (divider path 79.42, replica 79.26)
ring over the model's          0.988 at band 18 and at band 19
codes                          band 19, trim 59, icp 12, after 2 calibrations
skew at trim 59 (ps)           -1.61 on transistors, -1.54 in the model
model kick and spur            -0.72 ps, -50.9 dBc at the model's balance
model cold start               locked in 3.44 μs
transistor runs                counts of 16, step response of the right sign, step error 13.2 %
plain run at 0.2636 V          drift -0.72 mV a cycle, errors -0.40 to +5.70 ps, spur -37.8 dBc
plain run at 0.2696 V          drift -1.04 mV a cycle, errors -1.78 to +2.18 ps, spur -43.8 dBc
third run at 0.2360 V          drift -3.33 mV a cycle, errors -7.37 to +47.78 ps, spur -27.8 dBc
transistor spur at balance     none, the three runs do not bracket zero drift
CPU time (min)                 42.2
=============================  ==========================================================

The die calibrates and locks in the model, and on transistors it counts 16 with a step response of the right
sign, but vctrl falls in all three runs, so the bench finds no balance, gives no transistor spur and ends with the
exit status 1. Both plain runs stay at -37.8 dBc or below. The third run, 28 mV below the probe's point, is too far
off for the ring (errors up to 48 ps), so its drift does not follow the other two. The die's pump and detector
offsets, which the model does not know, move the transistor loop's balance, and ten cycles from the settling run's
state, which is another draw, did not settle it. Neither run gives the comparison that the bench is for, and both
are kept as they ended.
