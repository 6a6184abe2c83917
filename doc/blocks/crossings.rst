Crossings of the specification's ranges
=======================================

Design
------

The corners tt, ss and ff move the process, the supply, the temperature and the passives together. The
specification lets each of them move on its own (0.7 V ±5 %, -40 to 125 °C, passives ±20 %), so every block's
shortest testbench is also run at four crossings of those ranges. Each crossing takes the device models of the
named corner and keeps the rest of that corner except for the values listed.

==========  =======  ========  =========  ==========
crossing    devices  vdd (V)   temp (°C)  rfac, cfac
==========  =======  ========  =========  ==========
ss_cold     ss       0.665     -40        1.2
ff_hot_low  ff       0.665     125        0.8
ff_rc_high  ff       0.735     -40        1.2
ss_rc_low   ss       0.665     125        0.8
==========  =======  ========  =========  ==========

``make crossings`` runs ``python3 benches/crossings.py``. It runs each deck below at tt, ss, ff and the four
crossings, two ngspice processes at once (``--workers``), each run in its own folder build/crossings/POINT/DECK,
and writes build/crossings/table.md and table.json. dectile/crossings.py reads the figures from each log and
compares them with their limits. A failed run, an ngspice abort, or a figure that is missing or garbled in the log
is a FAIL in the table and makes the script exit non-zero. A figure outside its limit is marked FAIL in the check
column and does not change the exit status. ``--rejudge`` judges the runs saved in table.json again without
running ngspice. Every run is on the schematic at wire 1 with mismatch off, and the script prints its CPU time
as cpu_min.

Decks
-----

==========  ==================  ==========================================================================
block       deck                reason
==========  ==================  ==========================================================================
refbuf      pulsegen.sp         The refbuf budget is the ref_ra edge under 15 ps, which this deck measures
                                with the refbuf driving the switch. benches/refbuf.py (path skew against N)
                                runs the ring with the bias and a band search, 7.2 to 7.7 CPU minutes a
                                corner, and was not run here.
pulsegen    pulsegen.sp         The only deck of the block.
raswitch    realign.py, cut     realign.py's own band search and placements, cut to the placements at -5, 0
                                and +5 ps that give β and at ±20 ps, with the free run shared as in the
                                model bench. The whole bench takes 13 to 16 CPU minutes a corner.
vco         vco.sp              Band 18 and K_vco in 0.5 CPU minutes. The band figures need the ring bench,
                                which is long and was not run.
outbuf      outbuf.sp           The only deck of the block.
trim        trim.sp             The only deck that gives the step and the range.
divider     divider.sp          The only deck that counts every ratio.
pfd         pfd.sp              The reset pulse and the release of rst, without the divider of release.sp.
signdet     signdet.sp          The only block deck with the window threshold.
cp          cp.sp               The only deck with the current span and the static offset.
lpf         lpf.sp              The only deck of the block.
bias        holdstep.sp         The move of ib_vco and ib_cp when hold closes, in about a quarter of the
                                CPU time of bias.sp. The bias's jitter share comes from the model bench.
vwin        vwin.sp             The only deck of the block.
==========  ==================  ==========================================================================

A limit comes from the Blocks table of the architecture where it gives a number, otherwise from the block's own
page: the lead and lag of 25 to 35 ps and the four pulses of the pulse generator, the trim's largest step of
0.43 ps, its smallest step above zero, its ranges of at least 22 ps and no miscount of the divider behind it, the
pump's 2 % mismatch at code 10, the bypass gate under 100 Ω, no decision or hold error in the sign detector, and
vwin's clearances of 31 and 29 mV (3σ of the ten seeds on its page). A limit that the Blocks table gives at one
corner is applied at every point. The divider's counts are edge times over the dclk period, so any value within
half a period of N is a whole count of N.

Results
-------

The table comes from one run of ``make crossings`` (``python3 benches/crossings.py``, two workers) on the
schematic at wire 1 with mismatch off, judged again with ``--rejudge`` once the divider's counts had their
half-period tolerance. The tt, ss and ff column gives the lowest and highest value over the three corners from
the same run. A point named in the check column is outside the limit, and "no run" marks a run that failed.

========  ==============================  ===================  =========  ==========  ==========  =========  ============  =============================================================
block     figure                          tt, ss, ff           ss_cold    ff_hot_low  ff_rc_high  ss_rc_low  limit         check
========  ==============================  ===================  =========  ==========  ==========  =========  ============  =============================================================
refbuf    ref_ra_rise_ps                  2.864 to 5.986       3.662      4.745       3.391       5.366      max 15        ok
refbuf    ref_ra_held_mv                  574.9 to 643         602.3      574.3       656.5       573.2                    ok
refbuf    ref_ra_delay_ps                 67.86 to 108         103.4      70.99       108.6       69.75                    ok
pulsegen  pulse_width_ps                  59.35 to 64.3        60.54      59.09       82.9        46.91      40 to 60      FAIL tt ss ss_cold ff_rc_high
pulsegen  pulse_lead_ps                   29 to 31.61          35.12      24.65       58.82       6.807      25 to 35      FAIL ss_cold ff_hot_low ff_rc_high ss_rc_low
pulsegen  pulse_lag_ps                    30.03 to 32.69       25.42      34.44       24.08       40.1       25 to 35      FAIL ff_rc_high ss_rc_low
pulsegen  pulse_b_skew_ps                 0.997 to 1.773       1.299      1.302       1.049       1.663                    ok
pulsegen  pulses_counted                  4                    4          4           4           4          4             ok
pulsegen  shut_peak_mv                    9.437 to 13.65       11.37      10.46       11.86       10.4                     ok
raswitch  ring_4ghz                       3.893 to 3.997       3.898      3.998       3.952       3.929                    ok
raswitch  band_4ghz                       15 to 23             18         18          28          14                       ok
raswitch  beta_4ghz                       0.658 to 0.6633      0.6528     0.6588      0.6386      0.4694     0.5 to 0.75   FAIL ss_rc_low
raswitch  kick_ps_at_zero                 0.2534 to 0.3088     0.3339     0.2684      0.252       0.2393                   ok
raswitch  shift_ps_for_plus20             10.71 to 14.85       11.96      12.9        10.89       0.005045                 ok
raswitch  shift_ps_for_minus20            -7.486 to -6.238     -6.286     -7.407      -6.258      -7.33                    ok
raswitch  ring_2ghz                       1.873 to 1.912       1.985      1.902       1.975       1.859                    ok
raswitch  band_2ghz                       0 to 3               2          1           7           0                        ok
raswitch  beta_2ghz                       0.6989 to 0.7097     0.6824     0.7104      0.6892      0.4543     0.5 to 0.75   FAIL ss_rc_low
raswitch  kick_ps_at_zero_2ghz            0.4908 to 0.6391     0.6452     0.5764      0.422       0.5592                   ok
raswitch  shift_ps_for_plus20_2ghz        10.27 to 15.09       11.05      13.49       10.54       0.02334                  ok
raswitch  shift_ps_for_minus20_2ghz       -9.268 to -7.513     -7.555     -9.57       -7.411      -9.065                   ok
raswitch  window_open_ps                  -31.36 to -29.18     -35.17     -24.38      -58.88      -6.554                   ok
raswitch  window_close_ps                 30.16 to 33.24       25.28      34.78       24.02       40.4                     ok
vco       freq_ghz                        3.528 to 4.335       3.906      4.006       3.035       4.404                    ok
vco       kvco_ghz_per_v                  0.999 to 1.203       1.134      1.128       0.9135      1.197      0.5 to 1.5    ok
vco       current_ua                      340.1 to 598.2       328.7      534.1       417.2       432.5                    ok
outbuf    rise_ps                         7.398 to 16.48       12.82      10.58       7.398       16.48      max 20        ok
outbuf    fall_ps                         7.393 to 15.02       12.41      10.04       7.393       15.02      max 20        ok
outbuf    delay_ps                        21.38 to 38.47       33.21      27.94       21.38       38.47                    ok
trim      delay_mid_ps                    101.2 to 134         118.1      117.1       101         134.4                    ok
trim      step_max_ps                     2.27 to 2.36         2.18       2.38        2.42        2.65       max 2.5       FAIL ss_rc_low
trim      step_min_ps                     0.03 to 0.53         0.18       1           -0.44       1          min 0         FAIL ff_rc_high
trim      range_low_ps                    56.97 to 60.05       54.14      63.19       58.05       60.07      min 50        ok
trim      range_high_ps                   54.75 to 56.79       53.01      58.97       55.73       55.97      min 50        ok
trim      dclk_high_63_ps                 101 to 102.7         101.7      101.2       101.1       102.7                    ok
divider   count_n16                       16                   16         16          16          16         15.5 to 16.5  ok
divider   first_edge_n16                  16                   16         16          16          16         15.5 to 16.5  ok
divider   count_n8                        8                    8          8           8           8          7.5 to 8.5    ok
divider   first_edge_n8                   8                    8          8           8           8          7.5 to 8.5    ok
divider   count_n9                        9                    9          9           9           9          8.5 to 9.5    ok
divider   first_edge_n9                   9 to 9.001           9          9.001       9           9.001      8.5 to 9.5    ok
divider   count_n11                       11                   11         11          11          11         10.5 to 11.5  ok
divider   first_edge_n11                  11                   11         11          11          11         10.5 to 11.5  ok
divider   count_n13                       13                   13         13          13          13         12.5 to 13.5  ok
divider   first_edge_n13                  13                   13         13          13          13         12.5 to 13.5  ok
divider   count_n15                       15                   15         15          15          15         14.5 to 15.5  ok
divider   first_edge_n15                  15                   15         15          15          15         14.5 to 15.5  ok
divider   first_edge_n15_high             15                   15         15          15          15         14.5 to 15.5  ok
divider   clk_to_div_ps                   7.676 to 13.89       12.1       10.05       7.674       13.88                    ok
divider   current_ua                      7.143 to 8.735       6.637      8.227       8.735       7.143                    ok
pfd       reset_ps                        31.02 to 49.03       48.18      34.14       39.35       42.41      30 to 50      ok
pfd       delay_ps                        23.45 to 34.81       32.97      28.1        23.47       34.77                    ok
pfd       up_minus_dn_ps                  -0.448 to 0.464      -0.287     0.251       0.442       -0.401                   ok
pfd       min_clean_error_ps              0.31 to 1.09         0.19       1.09        1.09        0.56                     ok
pfd       rst_held_mv                     0.1604 to 0.1864     0.1614     0.1541      0.1601      0.186                    ok
pfd       release_err_ps                  19.92 to 19.94       19.94      19.91       19.92       19.94                    ok
signdet   offset_ps                       FAIL                 -0.1675    FAIL        0.3225      FAIL       -2 to 2       FAIL no run tt ff ff_hot_low ss_rc_low
signdet   win_threshold_up_ps             FAIL                 27         FAIL        19          FAIL       20 to 25      FAIL ss ss_cold ff_rc_high; no run tt ff ff_hot_low ss_rc_low
signdet   win_threshold_dn_ps             FAIL                 29         FAIL        21          FAIL       20 to 25      FAIL ss ss_cold; no run tt ff ff_hot_low ss_rc_low
signdet   sign_valid_ps                   FAIL                 26.8       FAIL        17.6        FAIL                     FAIL no run tt ff ff_hot_low ss_rc_low
signdet   decision_errors                 FAIL                 0          FAIL        0           FAIL       0             FAIL no run tt ff ff_hot_low ss_rc_low
signdet   sign_hold_errors                FAIL                 0          FAIL        0           FAIL       0             FAIL no run tt ff ff_hot_low ss_rc_low
signdet   win_hold_errors                 FAIL                 0          FAIL        0           FAIL       0             FAIL no run tt ff ff_hot_low ss_rc_low
cp        icp_code0_ua                    13.1 to 13.61        12.63      13.8        13.25       13.44                    ok
cp        icp_code10_ua                   134.7 to 139.6       131.1      141.7       139.3       134.9                    ok
cp        icp_span                        13.74 to 15.36       14.77      14.59       15.15       13.92      min 3         ok
cp        mismatch_pct                    0.281 to 1.423       0.199      1.344       0.1841      2.213      max 2         FAIL ss_rc_low
cp        mismatch_all_codes_pct          0.5097 to 5.245      0.4267     2.866       0.2978      5.038                    ok
cp        static_phase_offset_ps          -3.231 to -2.719     -4.382     -2.361      -2.78       -3.108     -1 to 1       FAIL tt ss ff ss_cold ff_hot_low ff_rc_high ss_rc_low
cp        static_phase_offset_sources_ps  -0.7932 to -0.06068  -0.273     -0.04035    0.03159     -0.3575                  ok
lpf       r_series_kohm                   1.634 to 2.472       2.464      1.643       2.438       1.667                    ok
lpf       acq_added_kohm                  38.82 to 58.72       59.21      38.39       58.9        38.85                    ok
lpf       bypass_ohm                      34.3 to 71.6         64.02      42.72       38.29       67.49      max 100       ok
lpf       c1_pf                           0.414 to 0.6103      0.6094     0.4145      0.613       0.4112                   ok
lpf       c2_ff                           6.703 to 11.74       11.76      6.634       11.74       6.73                     ok
lpf       hold_settle_ns                  13.51 to 35.32       34.51      15.17       25.78       19.91                    ok
lpf       hold_error_mv                   -0.0366 to -0.0166   -0.0308    -0.0217     -0.0166     -0.0367                  ok
bias      ib_vco_ua                       28.46 to 51.12       29.44      44.1        34.52       37.66                    ok
bias      ib_cp_ua                        4.285 to 5.603       5.482      3.941       6.351       3.824                    ok
bias      ib_vco_move_pct                 0 to 7.027e-05       3.396e-05  2.268e-05   0           2.655e-05  max 1         ok
bias      ib_cp_move_pct                  0.0148 to 0.06369    0.1907     0.03144     0.01811     0.01967    max 1         ok
bias      vctrl_end_v                     0.2285 to 0.2495     0.2258     0.2264      0.2495      0.2269                   ok
bias      vsearch_v                       0.2256 to 0.2494     0.2256     0.2256      0.2494      0.2256                   ok
vwin      vlow_threshold_56ths            13.96 to 13.97       13.97      13.97       13.88       13.97                    ok
vwin      vhigh_threshold_56ths           43.03 to 43.04       43.04      42.95       43.04       42.96                    ok
vwin      vlow_clear_of_vsearch_mv        59.79 to 66          59.78      59.74       67.14       59.76      min 31        ok
vwin      vhigh_clear_of_range_mv         36.08 to 39.76       36.05      35.09       39.86       35.1       min 29        ok
vwin      static_ua                       2.6 to 3.307         1.998      5.187       2.221       4.134      max 5         FAIL ff_hot_low
vwin      hold_droop_mv                   0.4984 to 0.802      0.54       0.6429      0.7981      0.5021                   ok
========  ==============================  ===================  =========  ==========  ==========  =========  ============  =============================================================

signdet.sp stopped at tt, ff, ff_hot_low and ss_rc_low with "sweep 1 has no flip inside its range", so
it gave no figures there. The table of every printed figure is in build/crossings/table.json.

The run was made with the earlier six-bit trim (codes 0 to 63, mid code 32), so the trim rows are its figures,
judged against its limits then: a step of at most 2.5 ps (the Blocks table's, given at ss), a smallest step
above zero and ranges of at least 50 ps (given at ff). dclk_high_63_ps is its dclk high time at code 63. The
seven-bit trim's bench ran at ss_cold and ff_hot_low on its own (Trim delay, Results), and ``make crossings`` has
not been run with it.

CPU
---

The run took 338 CPU minutes and 171 minutes of wall time with two ngspice processes at once, on a machine
that carried other runs (the pump's deck took 6.3 to 6.9 CPU minutes against 3.7 to 4.0 in its own page).
No single run took more than 11.1 CPU minutes. The CPU minutes of each deck, summed over the seven points:

==========  =====  ==========  =====
deck        min    deck        min
==========  =====  ==========  =====
signdet     65.2   pfd         16.0
realign     64.2   lpf         9.3
divider     47.4   pulsegen    7.9
cp          46.3   vco         3.1
trim        33.0   outbuf      0.2
holdstep    23.7
vwin        21.5
==========  =====  ==========  =====

Misses
------

**Pulse window and β at the passive crossings.** The window is 82.9 ps wide at ff_rc_high with a lead of
58.8 ps, and at ss_rc_low it opens only 6.8 ps before ref_ra, so β falls to 0.469 near 4 GHz and 0.454 near
2 GHz and a ring edge 20 ps early is not moved at all. The lead also leaves 25 to 35 ps at ss_cold (35.1) and
ff_hot_low (24.6), and the lag at ff_rc_high (24.1) and ss_rc_low (40.1). The cause is that ref_ra's delay
follows the passives and the window's opening follows the devices. The refbuf ramp (35.8 kΩ × rfac into
1.1 fF × cfac and an 8-fin gate) puts ref_ra at 68 to 71 ps with rfac at 0.8 and at 103 to 109 ps with rfac at
1.2, whatever the devices. The opening (ref_pg, its inverter, the 3 kΩ, 4 fF ramp and the nor) comes 39 ps
after refin at ff and 76 ps at ss. The corners move both the same way, which held the lead at 29 to 32 ps, and
the crossings move them against each other. The smallest fix proposed is to time the opening from the same
ramp as ref_ra, by letting the pulse generator's nor sense the refbuf ramp (or an exact copy of it) in place of
its own 3 kΩ, 4 fF ramp, so that the lead is a fraction of one RC delay. That needs a port between the two
blocks and new runs of pulsegen.sp and the realignment bench at every corner and crossing.

**Trim carry of bit 4.** In the earlier six-bit trim, the step from code 47 to 48 is -0.44 ps at ff_rc_high, so the
trim is not monotonic there, and the step from code 15 to 16 is 2.65 ps at ss_rc_low, over 2.5 ps. Both are the
carry into bit 4, which runs from -0.44 to 2.65 ps over the seven points. Between ff and ff_rc_high, and between ss
and ss_rc_low, only the pull-ups (40 kΩ × rfac) differ in this deck, and they move the carry by 0.5 to 0.7 ps. A
larger pull-up most likely restores the large y node of an open bit 4 more slowly, so that its loads still count at
codes 15 and 47. No change of bit 4's weight alone fits both limits. The smallest fix proposed is a pmos pull-up
driven by the code bit in place of the resistor for bits 4 and 5, which restores an open bit within a few
picoseconds and draws no current while the bit is closed, followed by a new balance of bit 4 from trim.sp at all
seven points. The seven-bit trim drives every cell's loads from an inverter on its code line and holds no resistor.

**Sign detector sweeps.** At tt the detector reads sign 1 down to an error of -1.5 ps in the falling sweep (89 to
133 ns) after it flipped near 0 ps in the rising sweep (45 to 85 ns). This was seen in one more run at tt of a
copy of the deck that prints every period's error and decision (build/crossings/diagnose). The pump on up and dn starts from zero in this deck and is still settling,
and with the pump at rest its steering gates put up about 2.7 ps ahead of dn, which gives the offset of -2.5 to
-3.3 ps at the pins in the model bench. The sweep of ±1.5 ps then misses the flip. The miss is therefore the
deck's, and the fix proposed for benches/signdet.sp is to start the pump from its rest state (the .ic lines of
pump_rest.sp, as the model bench does) and to widen the sign sweeps to -5.5 to +1.5 ps. The window threshold is
27 to 29 ps at ss_cold and 19 ps at ff_rc_high, the known miss of budget:signdet:win_threshold.

**Pump mismatch at ss_rc_low.** mismatch_pct is 2.21 % at code 10 with vctrl at 5/7 vdd, where the up source
leaves saturation (116 μA against 135 μA at mid range) and the trim sink must fall with it. At ss the same point
gives 1.42 %. In this deck only the trim loop's resistors and capacitors move with the passives, so rfac and
cfac at 0.8 change how far the trim reaches at that point. The smallest fix proposed is more headroom for the up source at the top of the range (more fins at
the same current), which also lifts the 146 μA of code 15 at ss. The static phase offset misses 1 ps at every
point, as listed in budget:cp:static_offset, and reaches -4.38 ps at ss_cold.

**Window comparator current at ff_hot_low.** static_ua is 5.19 μA with the clock stopped low, against 5 μA.
The ladder draws 2.97 μA with rfac at 0.8 and the comparators leak 2.22 μA with ff devices at 125 °C. The
smallest fix proposed is a ladder 25 % longer (87.5, 181.25 and 81.25 kΩ × rfac), which keeps the taps and
gives about 4.6 μA there.

**Lowest band at ss_rc_low.** In the realignment bench's band search, band 1 at the low end of the control
range (vctrl at 2/7 vdd) runs at 2.006 GHz at ss_rc_low, so 2.0 GHz needs band 0 there, against the row
ring_band1_low. ib_vco follows vdd over rfac, and ss devices at 125 °C do not offset rfac at 0.8 as they offset
rfac at 1.2 at the ss corner. The same deck puts 4 GHz in band 28 at ff_rc_high. The ring bench was not run at
the crossings, so this needs ring.py at ss_rc_low to confirm. The smallest fix proposed is a base leg of 20
fins in place of 22, one band step lower, which must then be checked against 4 GHz at ff_rc_high.
